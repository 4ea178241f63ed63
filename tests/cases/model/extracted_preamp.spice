* preamp as extracted: renumbered devices, one finger each
.subckt preamp vdd vss inp inn ioutp ioutn vbp vbpc vbn vbnc
X0 tsrc vbp vdd vdd sg13_hv_pmos ad=1.7p pd=10.68u as=1.7p ps=10.68u w=5u l=1u pre_layout=0
X1 foldp inp tail tail sg13_hv_pmos ad=1.7p pd=10.68u as=1.7p ps=10.68u w=5u l=1.5u pre_layout=0
.ends preamp
