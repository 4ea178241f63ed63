* ninecornercomp: top level, wires the six blocks
.subckt ninecornercomp vdd vss inp inn ibias out en trim0 trim1 trim2 trim3 trim4 trim5 trimsign
xenable vdd vss en ibias iref vbp vbpc vbn vbnc hold enable
xbias vdd vss iref vbp vbpc vbn vbnc bias
xtrim vdd vss vbp vbpc vbn vbnc trim0 trim1 trim2 trim3 trim4 trim5 trimsign trimp trimn trim
xpreamp vdd vss inp inn ioutp ioutn vbp vbpc vbn vbnc trimp trimn preamp
xhysteresis vdd vss ioutp ioutn vbp hold hout hysteresis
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
xcw_iref iref vss cparasitic c=3f
xcw_hold hold vss cparasitic c=4f
xcw_trimp trimp vss cparasitic c=3f
xcw_trimn trimn vss cparasitic c=3f
.ends ninecornercomp
