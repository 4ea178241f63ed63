margins: V_DS - V_Dsat of every bias and preamp current source, schematic only
.include fixture.spice
.include ../cells/ninecornercomp.spice

* Device probes break on extracted netlists, so this bench is in no row and
* runs with --schematic from make margins. Input at -50 mV, out settled low.
vsup vdd 0 {vdd}
vref_sup vrs 0 {vdd}
vcm cm 0 {vcm}
xref vrs 0 ibias reference
xdrive cm vid inp inn 0 drive
xdut vdd 0 inp inn ibias out ninecornercomp
xload vdd 0 out load
vstep vid 0 -0.05

.control
op

* preamp, in mV
let tail_source_mv = 1000 * (@n.xdut.xpreamp.xtail.nsg13_hv_pmos[vds] - @n.xdut.xpreamp.xtail.nsg13_hv_pmos[vdss])
let tail_cascode_mv = 1000 * (@n.xdut.xpreamp.xtailc.nsg13_hv_pmos[vds] - @n.xdut.xpreamp.xtailc.nsg13_hv_pmos[vdss])
let sink_p_mv = 1000 * (@n.xdut.xpreamp.xsinkp.nsg13_hv_nmos[vds] - @n.xdut.xpreamp.xsinkp.nsg13_hv_nmos[vdss])
let sink_n_mv = 1000 * (@n.xdut.xpreamp.xsinkn.nsg13_hv_nmos[vds] - @n.xdut.xpreamp.xsinkn.nsg13_hv_nmos[vdss])
let fold_cascode_p_mv = 1000 * (@n.xdut.xpreamp.xcasp.nsg13_hv_nmos[vds] - @n.xdut.xpreamp.xcasp.nsg13_hv_nmos[vdss])
let fold_cascode_n_mv = 1000 * (@n.xdut.xpreamp.xcasn.nsg13_hv_nmos[vds] - @n.xdut.xpreamp.xcasn.nsg13_hv_nmos[vdss])
print tail_source_mv tail_cascode_mv sink_p_mv sink_n_mv fold_cascode_p_mv fold_cascode_n_mv
* bias, in mV
let sink_vbp_mv = 1000 * (@n.xdut.xbias.xsink_vbp.nsg13_hv_nmos[vds] - @n.xdut.xbias.xsink_vbp.nsg13_hv_nmos[vdss])
let sink_m7p_mv = 1000 * (@n.xdut.xbias.xsink_m7p.nsg13_hv_nmos[vds] - @n.xdut.xbias.xsink_m7p.nsg13_hv_nmos[vdss])
let sink_vbpc_mv = 1000 * (@n.xdut.xbias.xsink_vbpc.nsg13_hv_nmos[vds] - @n.xdut.xbias.xsink_vbpc.nsg13_hv_nmos[vdss])
let casc_vbp_mv = 1000 * (@n.xdut.xbias.xcasc_vbp.nsg13_hv_nmos[vds] - @n.xdut.xbias.xcasc_vbp.nsg13_hv_nmos[vdss])
let casc_m7p_mv = 1000 * (@n.xdut.xbias.xcasc_m7p.nsg13_hv_nmos[vds] - @n.xdut.xbias.xcasc_m7p.nsg13_hv_nmos[vdss])
let casc_vbpc_mv = 1000 * (@n.xdut.xbias.xcasc_vbpc.nsg13_hv_nmos[vds] - @n.xdut.xbias.xcasc_vbpc.nsg13_hv_nmos[vdss])
let rep_sink_mv = 1000 * (@n.xdut.xbias.xrep_sink.nsg13_hv_nmos[vds] - @n.xdut.xbias.xrep_sink.nsg13_hv_nmos[vdss])
let rep_ncasc_mv = 1000 * (@n.xdut.xbias.xrep_ncasc.nsg13_hv_nmos[vds] - @n.xdut.xbias.xrep_ncasc.nsg13_hv_nmos[vdss])
let source_vbn_mv = 1000 * (@n.xdut.xbias.xsource_vbn.nsg13_hv_pmos[vds] - @n.xdut.xbias.xsource_vbn.nsg13_hv_pmos[vdss])
let source_m7n_mv = 1000 * (@n.xdut.xbias.xsource_m7n.nsg13_hv_pmos[vds] - @n.xdut.xbias.xsource_m7n.nsg13_hv_pmos[vdss])
let source_vbnc_mv = 1000 * (@n.xdut.xbias.xsource_vbnc.nsg13_hv_pmos[vds] - @n.xdut.xbias.xsource_vbnc.nsg13_hv_pmos[vdss])
let pcasc_vbn_mv = 1000 * (@n.xdut.xbias.xpcasc_vbn.nsg13_hv_pmos[vds] - @n.xdut.xbias.xpcasc_vbn.nsg13_hv_pmos[vdss])
let pcasc_m7n_mv = 1000 * (@n.xdut.xbias.xpcasc_m7n.nsg13_hv_pmos[vds] - @n.xdut.xbias.xpcasc_m7n.nsg13_hv_pmos[vdss])
let pcasc_vbnc_mv = 1000 * (@n.xdut.xbias.xpcasc_vbnc.nsg13_hv_pmos[vds] - @n.xdut.xbias.xpcasc_vbnc.nsg13_hv_pmos[vdss])
let rep_source_mv = 1000 * (@n.xdut.xbias.xrep_source.nsg13_hv_pmos[vds] - @n.xdut.xbias.xrep_source.nsg13_hv_pmos[vdss])
let rep_pcasc_mv = 1000 * (@n.xdut.xbias.xrep_pcasc.nsg13_hv_pmos[vds] - @n.xdut.xbias.xrep_pcasc.nsg13_hv_pmos[vdss])
print sink_vbp_mv sink_m7p_mv sink_vbpc_mv casc_vbp_mv casc_m7p_mv casc_vbpc_mv rep_sink_mv rep_ncasc_mv
print source_vbn_mv source_m7n_mv source_vbnc_mv pcasc_vbn_mv pcasc_m7n_mv pcasc_vbnc_mv rep_source_mv rep_pcasc_mv
.endc
.end
