bias_lines: bias lines into one PMOS source unit and one NMOS sink unit, each under its cascode unit
.include fixture.spice

vsup vdd 0 {vdd}
xref vdd 0 ibias reference
xbias vdd 0 ibias vbp vbpc vbn vbnc bias

* replica loads, drains held at mid-supply
xsource psrc vbp vdd vdd sg13_hv_pmos w=5u l=1u ng=1
xpcasc pout vbpc psrc vdd sg13_hv_pmos w=5u l=0.5u ng=1
vpout pout 0 {vdd / 2}
xsink nsrc vbn 0 0 sg13_hv_nmos w=7.2u l=6u ng=1
xncasc nout vbnc nsrc 0 sg13_hv_nmos w=4u l=1u ng=1
vnout vdd nout {vdd / 2}

.control
op
let copy_ua = i(vpout) * 1e6
print copy_ua
let copy_ua = i(vnout) * 1e6
print copy_ua
print v(vbp) v(vbpc) v(vbn) v(vbnc)

* room that the cascode lines leave each unit above V_Dsat; the units are the bench's own
* devices, so these probes hold on an extracted bias cell too
let margin_mv = 1000 * (@n.xsource.nsg13_hv_pmos[vds] - @n.xsource.nsg13_hv_pmos[vdss])
print margin_mv
let margin_mv = 1000 * (@n.xsink.nsg13_hv_nmos[vds] - @n.xsink.nsg13_hv_nmos[vdss])
print margin_mv
rusage totalcputime
.endc
.end
