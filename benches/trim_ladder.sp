trim_ladder: ladder unit at the trim pair's gates, from a DC sweep of the code through the trim cell
.include fixture.spice
* The trim configuration lists the trim cell alone, so the bias cell is simulated from its schematic.
.include ../cells/bias.spice

vsup vdd 0 {vdd}
vref_sup vrs 0 {vdd}
xref vrs 0 ibias reference
xbias vdd 0 ibias vbp vbpc vbn vbnc bias
vcode code 0 0
xcode vdd 0 code trim0 trim1 trim2 trim3 trim4 trim5 trimsign code
xtrim vdd 0 vbp vbpc vbn vbnc trim0 trim1 trim2 trim3 trim4 trim5 trimsign trimp trimn trim

.control
dc vcode -63 63 1
let gates = v(trimn) - v(trimp)
let unit_mv = 1000 * (gates[126] - gates[0]) / 126
let steps = gates[1,126] - gates[0,125]
let least_step_mv = 1000 * vecmin(steps)
let largest_step_mv = 1000 * vecmax(steps)
let zero_mv = 1000 * gates[63]
print unit_mv least_step_mv largest_step_mv zero_mv
rusage totalcputime
.endc
.end
