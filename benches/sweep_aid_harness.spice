* Written by benches/make_sweep_aid.py: the trip sweeps' operating-point aid, 45 nodes
.param sweep_aid_r=1e15
.param sweep_ns0=0 sweep_ns1=0 sweep_ns2=0 sweep_ns3=0 sweep_ns4=0 sweep_ns5=0 sweep_ns6=0 sweep_ns7=0 sweep_ns8=0 sweep_ns9=0
.param sweep_ns10=0 sweep_ns11=0 sweep_ns12=0 sweep_ns13=0 sweep_ns14=0 sweep_ns15=0 sweep_ns16=0 sweep_ns17=0 sweep_ns18=0 sweep_ns19=0
.param sweep_ns20=0 sweep_ns21=0 sweep_ns22=0 sweep_ns23=0 sweep_ns24=0 sweep_ns25=0 sweep_ns26=0 sweep_ns27=0 sweep_ns28=0 sweep_ns29=0
.param sweep_ns30=0 sweep_ns31=0 sweep_ns32=0 sweep_ns33=0 sweep_ns34=0 sweep_ns35=0 sweep_ns36=0 sweep_ns37=0 sweep_ns38=0 sweep_ns39=0
.param sweep_ns40=0 sweep_ns41=0 sweep_ns42=0 sweep_ns43=0 sweep_ns44=0
raid0 ibias aid_held0 {sweep_aid_r}
.nodeset v(aid_held0)={sweep_ns0}
raid1 out aid_held1 {sweep_aid_r}
.nodeset v(aid_held1)={sweep_ns1}
raid2 xbench.xdut.hold aid_held2 {sweep_aid_r}
.nodeset v(aid_held2)={sweep_ns2}
raid3 xbench.xdut.hout aid_held3 {sweep_aid_r}
.nodeset v(aid_held3)={sweep_ns3}
raid4 xbench.xdut.ioutn aid_held4 {sweep_aid_r}
.nodeset v(aid_held4)={sweep_ns4}
raid5 xbench.xdut.ioutp aid_held5 {sweep_aid_r}
.nodeset v(aid_held5)={sweep_ns5}
raid6 xbench.xdut.iref aid_held6 {sweep_aid_r}
.nodeset v(aid_held6)={sweep_ns6}
raid7 xbench.xdut.trimn aid_held7 {sweep_aid_r}
.nodeset v(aid_held7)={sweep_ns7}
raid8 xbench.xdut.trimp aid_held8 {sweep_aid_r}
.nodeset v(aid_held8)={sweep_ns8}
raid9 xbench.xdut.vbn aid_held9 {sweep_aid_r}
.nodeset v(aid_held9)={sweep_ns9}
raid10 xbench.xdut.vbnc aid_held10 {sweep_aid_r}
.nodeset v(aid_held10)={sweep_ns10}
raid11 xbench.xdut.vbp aid_held11 {sweep_aid_r}
.nodeset v(aid_held11)={sweep_ns11}
raid12 xbench.xdut.vbpc aid_held12 {sweep_aid_r}
.nodeset v(aid_held12)={sweep_ns12}
raid13 xbench.xdut.xbias.cgp aid_held13 {sweep_aid_r}
.nodeset v(aid_held13)={sweep_ns13}
raid14 xbench.xdut.xbias.nfeed_vbp aid_held14 {sweep_aid_r}
.nodeset v(aid_held14)={sweep_ns14}
raid15 xbench.xdut.xbias.nfeed_vbpc aid_held15 {sweep_aid_r}
.nodeset v(aid_held15)={sweep_ns15}
raid16 xbench.xdut.xbias.pfeed_vbn aid_held16 {sweep_aid_r}
.nodeset v(aid_held16)={sweep_ns16}
raid17 xbench.xdut.xbias.pfeed_vbnc aid_held17 {sweep_aid_r}
.nodeset v(aid_held17)={sweep_ns17}
raid18 xbench.xdut.xbias.rep_nsink aid_held18 {sweep_aid_r}
.nodeset v(aid_held18)={sweep_ns18}
raid19 xbench.xdut.xbias.rep_psrc aid_held19 {sweep_aid_r}
.nodeset v(aid_held19)={sweep_ns19}
raid20 xbench.xdut.xbias.vcn0 aid_held20 {sweep_aid_r}
.nodeset v(aid_held20)={sweep_ns20}
raid21 xbench.xdut.xpreamp.foldn aid_held21 {sweep_aid_r}
.nodeset v(aid_held21)={sweep_ns21}
raid22 xbench.xdut.xpreamp.foldp aid_held22 {sweep_aid_r}
.nodeset v(aid_held22)={sweep_ns22}
raid23 xbench.xdut.xpreamp.tail aid_held23 {sweep_aid_r}
.nodeset v(aid_held23)={sweep_ns23}
raid24 xbench.xdut.xpreamp.tsrc aid_held24 {sweep_aid_r}
.nodeset v(aid_held24)={sweep_ns24}
raid25 xbench.xdut.xhysteresis.decn aid_held25 {sweep_aid_r}
.nodeset v(aid_held25)={sweep_ns25}
raid26 xbench.xdut.xhysteresis.decp aid_held26 {sweep_aid_r}
.nodeset v(aid_held26)={sweep_ns26}
raid27 xbench.xdut.xhysteresis.hold_1 aid_held27 {sweep_aid_r}
.nodeset v(aid_held27)={sweep_ns27}
raid28 xbench.xdut.xhysteresis.hold_2 aid_held28 {sweep_aid_r}
.nodeset v(aid_held28)={sweep_ns28}
raid29 xbench.xdut.xhysteresis.hold_3 aid_held29 {sweep_aid_r}
.nodeset v(aid_held29)={sweep_ns29}
raid30 xbench.xdut.xhysteresis.hold_4 aid_held30 {sweep_aid_r}
.nodeset v(aid_held30)={sweep_ns30}
raid31 xbench.xdut.xhysteresis.hold_5 aid_held31 {sweep_aid_r}
.nodeset v(aid_held31)={sweep_ns31}
raid32 xbench.xdut.xhysteresis.hold_6 aid_held32 {sweep_aid_r}
.nodeset v(aid_held32)={sweep_ns32}
raid33 xbench.xdut.xhysteresis.hold_7 aid_held33 {sweep_aid_r}
.nodeset v(aid_held33)={sweep_ns33}
raid34 xbench.xdut.xhysteresis.hold_8 aid_held34 {sweep_aid_r}
.nodeset v(aid_held34)={sweep_ns34}
raid35 xbench.xdut.xhysteresis.hold_9 aid_held35 {sweep_aid_r}
.nodeset v(aid_held35)={sweep_ns35}
raid36 xbench.xdut.xhysteresis.hold_10 aid_held36 {sweep_aid_r}
.nodeset v(aid_held36)={sweep_ns36}
raid37 xbench.xdut.xhysteresis.hold_11 aid_held37 {sweep_aid_r}
.nodeset v(aid_held37)={sweep_ns37}
raid38 xbench.xdut.xhysteresis.pgate aid_held38 {sweep_aid_r}
.nodeset v(aid_held38)={sweep_ns38}
raid39 xbench.xdut.xhysteresis.tail aid_held39 {sweep_aid_r}
.nodeset v(aid_held39)={sweep_ns39}
raid40 xbench.xdut.xbuffer.mid aid_held40 {sweep_aid_r}
.nodeset v(aid_held40)={sweep_ns40}
raid41 xbench.xref.ga aid_held41 {sweep_aid_r}
.nodeset v(aid_held41)={sweep_ns41}
raid42 xbench.xref.gb aid_held42 {sweep_aid_r}
.nodeset v(aid_held42)={sweep_ns42}
raid43 xbench.xref.mid aid_held43 {sweep_aid_r}
.nodeset v(aid_held43)={sweep_ns43}
raid44 xbench.xref.mida aid_held44 {sweep_aid_r}
.nodeset v(aid_held44)={sweep_ns44}
.save v(ibias) v(out) v(xbench.xdut.hold) v(xbench.xdut.hout) v(xbench.xdut.ioutn) v(xbench.xdut.ioutp)
.save v(xbench.xdut.iref) v(xbench.xdut.trimn) v(xbench.xdut.trimp) v(xbench.xdut.vbn) v(xbench.xdut.vbnc) v(xbench.xdut.vbp)
.save v(xbench.xdut.vbpc) v(xbench.xdut.xbias.cgp) v(xbench.xdut.xbias.nfeed_vbp) v(xbench.xdut.xbias.nfeed_vbpc) v(xbench.xdut.xbias.pfeed_vbn) v(xbench.xdut.xbias.pfeed_vbnc)
.save v(xbench.xdut.xbias.rep_nsink) v(xbench.xdut.xbias.rep_psrc) v(xbench.xdut.xbias.vcn0) v(xbench.xdut.xpreamp.foldn) v(xbench.xdut.xpreamp.foldp) v(xbench.xdut.xpreamp.tail)
.save v(xbench.xdut.xpreamp.tsrc) v(xbench.xdut.xhysteresis.decn) v(xbench.xdut.xhysteresis.decp) v(xbench.xdut.xhysteresis.hold_1) v(xbench.xdut.xhysteresis.hold_2) v(xbench.xdut.xhysteresis.hold_3)
.save v(xbench.xdut.xhysteresis.hold_4) v(xbench.xdut.xhysteresis.hold_5) v(xbench.xdut.xhysteresis.hold_6) v(xbench.xdut.xhysteresis.hold_7) v(xbench.xdut.xhysteresis.hold_8) v(xbench.xdut.xhysteresis.hold_9)
.save v(xbench.xdut.xhysteresis.hold_10) v(xbench.xdut.xhysteresis.hold_11) v(xbench.xdut.xhysteresis.pgate) v(xbench.xdut.xhysteresis.tail) v(xbench.xdut.xbuffer.mid) v(xbench.xref.ga)
.save v(xbench.xref.gb) v(xbench.xref.mid) v(xbench.xref.mida)
