* two cells with a device of the same name
.subckt preamp vdd vss inp inn ioutp ioutn vbp vbpc vbn vbnc
xtail tsrc vbp vdd vdd sg13_hv_pmos w=40u l=1u ng=8
xinp foldp inp tail tail sg13_hv_pmos w=60u l=3u ng=12
xinn foldn inn tail tail sg13_hv_pmos w=60u l=3u ng=12

.ends preamp
.subckt hysteresis vdd vss ioutp ioutn vbp vbn hout
* decision tail
xtail tail vbp vdd vdd sg13_hv_pmos w=40u l=1u ng=8
xcw_tail tail vss cparasitic c=3f
.ends hysteresis
