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
raid2 xdut.hold aid_held2 {sweep_aid_r}
.nodeset v(aid_held2)={sweep_ns2}
raid3 xdut.hout aid_held3 {sweep_aid_r}
.nodeset v(aid_held3)={sweep_ns3}
raid4 xdut.ioutn aid_held4 {sweep_aid_r}
.nodeset v(aid_held4)={sweep_ns4}
raid5 xdut.ioutp aid_held5 {sweep_aid_r}
.nodeset v(aid_held5)={sweep_ns5}
raid6 xdut.iref aid_held6 {sweep_aid_r}
.nodeset v(aid_held6)={sweep_ns6}
raid7 xdut.trimn aid_held7 {sweep_aid_r}
.nodeset v(aid_held7)={sweep_ns7}
raid8 xdut.trimp aid_held8 {sweep_aid_r}
.nodeset v(aid_held8)={sweep_ns8}
raid9 xdut.vbn aid_held9 {sweep_aid_r}
.nodeset v(aid_held9)={sweep_ns9}
raid10 xdut.vbnc aid_held10 {sweep_aid_r}
.nodeset v(aid_held10)={sweep_ns10}
raid11 xdut.vbp aid_held11 {sweep_aid_r}
.nodeset v(aid_held11)={sweep_ns11}
raid12 xdut.vbpc aid_held12 {sweep_aid_r}
.nodeset v(aid_held12)={sweep_ns12}
raid13 xdut.xbias.cgp aid_held13 {sweep_aid_r}
.nodeset v(aid_held13)={sweep_ns13}
raid14 xdut.xbias.nfeed_vbp aid_held14 {sweep_aid_r}
.nodeset v(aid_held14)={sweep_ns14}
raid15 xdut.xbias.nfeed_vbpc aid_held15 {sweep_aid_r}
.nodeset v(aid_held15)={sweep_ns15}
raid16 xdut.xbias.pfeed_vbn aid_held16 {sweep_aid_r}
.nodeset v(aid_held16)={sweep_ns16}
raid17 xdut.xbias.pfeed_vbnc aid_held17 {sweep_aid_r}
.nodeset v(aid_held17)={sweep_ns17}
raid18 xdut.xbias.rep_nsink aid_held18 {sweep_aid_r}
.nodeset v(aid_held18)={sweep_ns18}
raid19 xdut.xbias.rep_psrc aid_held19 {sweep_aid_r}
.nodeset v(aid_held19)={sweep_ns19}
raid20 xdut.xbias.vcn0 aid_held20 {sweep_aid_r}
.nodeset v(aid_held20)={sweep_ns20}
raid21 xdut.xpreamp.foldn aid_held21 {sweep_aid_r}
.nodeset v(aid_held21)={sweep_ns21}
raid22 xdut.xpreamp.foldp aid_held22 {sweep_aid_r}
.nodeset v(aid_held22)={sweep_ns22}
raid23 xdut.xpreamp.tail aid_held23 {sweep_aid_r}
.nodeset v(aid_held23)={sweep_ns23}
raid24 xdut.xpreamp.tsrc aid_held24 {sweep_aid_r}
.nodeset v(aid_held24)={sweep_ns24}
raid25 xdut.xhysteresis.decn aid_held25 {sweep_aid_r}
.nodeset v(aid_held25)={sweep_ns25}
raid26 xdut.xhysteresis.decp aid_held26 {sweep_aid_r}
.nodeset v(aid_held26)={sweep_ns26}
raid27 xdut.xhysteresis.hold_1 aid_held27 {sweep_aid_r}
.nodeset v(aid_held27)={sweep_ns27}
raid28 xdut.xhysteresis.hold_2 aid_held28 {sweep_aid_r}
.nodeset v(aid_held28)={sweep_ns28}
raid29 xdut.xhysteresis.hold_3 aid_held29 {sweep_aid_r}
.nodeset v(aid_held29)={sweep_ns29}
raid30 xdut.xhysteresis.hold_4 aid_held30 {sweep_aid_r}
.nodeset v(aid_held30)={sweep_ns30}
raid31 xdut.xhysteresis.hold_5 aid_held31 {sweep_aid_r}
.nodeset v(aid_held31)={sweep_ns31}
raid32 xdut.xhysteresis.hold_6 aid_held32 {sweep_aid_r}
.nodeset v(aid_held32)={sweep_ns32}
raid33 xdut.xhysteresis.hold_7 aid_held33 {sweep_aid_r}
.nodeset v(aid_held33)={sweep_ns33}
raid34 xdut.xhysteresis.hold_8 aid_held34 {sweep_aid_r}
.nodeset v(aid_held34)={sweep_ns34}
raid35 xdut.xhysteresis.hold_9 aid_held35 {sweep_aid_r}
.nodeset v(aid_held35)={sweep_ns35}
raid36 xdut.xhysteresis.hold_10 aid_held36 {sweep_aid_r}
.nodeset v(aid_held36)={sweep_ns36}
raid37 xdut.xhysteresis.hold_11 aid_held37 {sweep_aid_r}
.nodeset v(aid_held37)={sweep_ns37}
raid38 xdut.xhysteresis.pgate aid_held38 {sweep_aid_r}
.nodeset v(aid_held38)={sweep_ns38}
raid39 xdut.xhysteresis.tail aid_held39 {sweep_aid_r}
.nodeset v(aid_held39)={sweep_ns39}
raid40 xdut.xbuffer.mid aid_held40 {sweep_aid_r}
.nodeset v(aid_held40)={sweep_ns40}
raid41 xref.ga aid_held41 {sweep_aid_r}
.nodeset v(aid_held41)={sweep_ns41}
raid42 xref.gb aid_held42 {sweep_aid_r}
.nodeset v(aid_held42)={sweep_ns42}
raid43 xref.mid aid_held43 {sweep_aid_r}
.nodeset v(aid_held43)={sweep_ns43}
raid44 xref.mida aid_held44 {sweep_aid_r}
.nodeset v(aid_held44)={sweep_ns44}
.save v(ibias) v(out) v(xdut.hold) v(xdut.hout) v(xdut.ioutn) v(xdut.ioutp)
.save v(xdut.iref) v(xdut.trimn) v(xdut.trimp) v(xdut.vbn) v(xdut.vbnc) v(xdut.vbp)
.save v(xdut.vbpc) v(xdut.xbias.cgp) v(xdut.xbias.nfeed_vbp) v(xdut.xbias.nfeed_vbpc) v(xdut.xbias.pfeed_vbn) v(xdut.xbias.pfeed_vbnc)
.save v(xdut.xbias.rep_nsink) v(xdut.xbias.rep_psrc) v(xdut.xbias.vcn0) v(xdut.xpreamp.foldn) v(xdut.xpreamp.foldp) v(xdut.xpreamp.tail)
.save v(xdut.xpreamp.tsrc) v(xdut.xhysteresis.decn) v(xdut.xhysteresis.decp) v(xdut.xhysteresis.hold_1) v(xdut.xhysteresis.hold_2) v(xdut.xhysteresis.hold_3)
.save v(xdut.xhysteresis.hold_4) v(xdut.xhysteresis.hold_5) v(xdut.xhysteresis.hold_6) v(xdut.xhysteresis.hold_7) v(xdut.xhysteresis.hold_8) v(xdut.xhysteresis.hold_9)
.save v(xdut.xhysteresis.hold_10) v(xdut.xhysteresis.hold_11) v(xdut.xhysteresis.pgate) v(xdut.xhysteresis.tail) v(xdut.xbuffer.mid) v(xref.ga)
.save v(xref.gb) v(xref.mid) v(xref.mida)
