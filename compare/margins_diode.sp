margins_diode: V_DS - V_Dsat of every device at balance and at full steer, with the diode-biased cascodes
.include ../benches/fixture.spice
.include ../cells/ninecornercomp.spice

* Device probes break on extracted netlists, so this bench runs with --schematic from make compare.
vsup vdd 0 {vdd}
vref_sup vrs 0 {vdd}
vcm cm 0 {vcm}
xref vrs 0 ibias reference
xdrive cm vid inp inn 0 drive
vcode code 0 {trim_code}
xcode vdd 0 code trim0 trim1 trim2 trim3 trim4 trim5 trimsign code
ben en 0 v = {en_level} * v(vdd)
xdut vdd 0 inp inn ibias out en trim0 trim1 trim2 trim3 trim4 trim5 trimsign ninecornercomp
xload vdd 0 out load
vstep vid 0 0
* At ff, -40 C and 3.6 V the operating point does not converge at reltol=1e-4; 1e-3 is
* about 1 mV on a margin.
.options itl1=1000 itl2=1000 reltol=1e-3

.control
* balance, then the whole tail in each side of the pair
foreach level 0 -0.3 0.3
  alter vstep dc = $level
  let level = $level
  set state = balance
  if level < 0
    set state = steer_down
  end
  if level > 0
    set state = steer_up
  end
  op

  foreach device tail tailc inp inn
    let margin = 1000 * (@n.xdut.xpreamp.x{$device}.nsg13_hv_pmos[vds] - @n.xdut.xpreamp.x{$device}.nsg13_hv_pmos[vdss])
    echo "{$state}_preamp_{$device} = $&margin"
  end
  foreach device sinkp sinkn casp casn
    let margin = 1000 * (@n.xdut.xpreamp.x{$device}.nsg13_hv_nmos[vds] - @n.xdut.xpreamp.x{$device}.nsg13_hv_nmos[vdss])
    echo "{$state}_preamp_{$device} = $&margin"
  end

  foreach device cg_diode cg_copy rep_source rep_pcasc diode_p source_vbn pcasc_vbn source_vbnc pcasc_vbnc
    let margin = 1000 * (@n.xdut.xbias.x{$device}.nsg13_hv_pmos[vds] - @n.xdut.xbias.x{$device}.nsg13_hv_pmos[vdss])
    echo "{$state}_bias_{$device} = $&margin"
  end
  foreach device mn0 cg_sink cg_ref sink_vbp casc_vbp sink_vbpc casc_vbpc rep_sink rep_ncasc diode_n
    let margin = 1000 * (@n.xdut.xbias.x{$device}.nsg13_hv_nmos[vds] - @n.xdut.xbias.x{$device}.nsg13_hv_nmos[vdss])
    echo "{$state}_bias_{$device} = $&margin"
  end

  foreach device loadp loadn tail decp decn pdiode pullup
    let margin = 1000 * (@n.xdut.xhysteresis.x{$device}.nsg13_hv_pmos[vds] - @n.xdut.xhysteresis.x{$device}.nsg13_hv_pmos[vdss])
    echo "{$state}_hysteresis_{$device} = $&margin"
  end
  foreach device diodep dioden crossp crossn mirror pulldown
    let margin = 1000 * (@n.xdut.xhysteresis.x{$device}.nsg13_hv_nmos[vds] - @n.xdut.xhysteresis.x{$device}.nsg13_hv_nmos[vdss])
    echo "{$state}_hysteresis_{$device} = $&margin"
  end
end
rusage totalcputime
.endc
.end
