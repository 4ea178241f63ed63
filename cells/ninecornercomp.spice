* ninecornercomp: top level, wires the four blocks
.subckt ninecornercomp vdd vss inp inn ibias out
xbias vdd vss ibias vbp vbpc vbn vbnc bias
xpreamp vdd vss inp inn ioutp ioutn vbp vbpc vbn vbnc preamp
xhysteresis vdd vss ioutp ioutn vbp vbn hout hysteresis
xbuffer vdd vss hout out buffer

* wire loads between blocks
* bias lines run across the macro, about 40 um each
xcw_vbp vbp vss cparasitic c=8f
xcw_vbpc vbpc vss cparasitic c=6f
xcw_vbn vbn vss cparasitic c=6f
xcw_vbnc vbnc vss cparasitic c=6f
xcw_ioutp ioutp vss cparasitic c=5f
xcw_ioutn ioutn vss cparasitic c=5f
xcw_hout hout vss cparasitic c=3f
.ends ninecornercomp
