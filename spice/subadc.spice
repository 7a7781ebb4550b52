.subckt subadc vdd vss vinp vinn vrefp vrefn clk hi hib lo lob

* THRESHOLDS
xladder vss vrefp vrefn thp thn ladder

* COMPARATORS
* lo takes the taps crossed, so it trips at -vref/4
xhigh vdd vss vinp vinn thp thn clk hi hib comparator
xlow vdd vss vinp vinn thn thp clk lo lob comparator

.ends
