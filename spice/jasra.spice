* Jasra, 1.5-bit MDAC first stage

.subckt jasra vdd vss clk vinp vinn vrefp vrefn vcm vcmi voutp voutn dhi dlo
+ p1 p1b p1e p1eb p2 p2b p2e p2eb

* CLOCKS
xphase vdd vss clk p1 p1b p1e p1eb p2 p2b p2e p2eb phasegen

* BIAS
xbias vdd vss vbn vbp vcn vcp vbcm bias

* SUB-CONVERTER
xsub vdd vss vinp vinn vrefp vrefn p1b hi hib lo lob subadc
xdecode vdd vss hi hib lo lob p2 selp selpb seln selnb selz selzb dhi dlo decode

* AMPLIFIER
xmdac vdd vss vinp vinn vrefp vrefn vcm vcmi xp xn voutp voutn p1 p1b p1e p1eb p2 p2b
+ selp selpb seln selnb selz selzb mdac
xota vdd vss xn xp voutp voutn cmc vbn vbp vcn vcp ota
xcmfb vdd vss voutp voutn vcm vbcm cmc p1 p1b p2 p2b cmfb

.ends jasra
