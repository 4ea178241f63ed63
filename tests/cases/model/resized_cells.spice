* preamp and hysteresis with the input pair at L = 3 um and the decision pair at 20 um
.subckt preamp vdd vss inp inn ioutp ioutn vbp vbpc vbn vbnc
xinp foldp inp tail tail sg13_hv_pmos w=60u l=3u ng=12
xinn foldn inn tail tail sg13_hv_pmos w=60u l=3u ng=12
xsinkp foldp vbn vss vss sg13_hv_nmos w=86.4u l=6u ng=12
xsinkn foldn vbn vss vss sg13_hv_nmos w=86.4u l=6u ng=12
.ends preamp
.subckt hysteresis vdd vss ioutp ioutn vbp vbn hout
xdecp decp ioutp tail tail sg13_hv_pmos w=20u l=0.5u ng=4
xdecn decn ioutn tail tail sg13_hv_pmos w=20u l=0.5u ng=4
.ends hysteresis
