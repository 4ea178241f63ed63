* preamp with its input pair named and its fold sinks renumbered
.subckt preamp vdd vss inp inn ioutp ioutn vbp vbpc vbn vbnc
xinp foldp inp tail tail sg13_hv_pmos w=60u l=3u ng=12
X0 foldp vbn vss vss sg13_hv_nmos w=7.2u l=6u ng=1
.ends preamp
