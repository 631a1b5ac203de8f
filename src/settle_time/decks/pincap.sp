* settle_time input pin capacitance: {{cell}}, pin {{pin}}, {{state}}
* Template of settle_time.pincap. Every input is driven by an ideal source. From their quiet
* levels D goes to the held value and one clock pulse loads it; the clock, then the other inputs
* go to the side state; the pin then leaves its quiet level and comes back, each a linear ramp.
* The current of the pin's source is written at full precision; settle_time.pincap integrates
* it over each of the pin's two edges (charge over swing), less the steady current before the
* edge times the integration window (leakage is not charge).
.include {{header}}
.include {{netlist}}
vsup vdd 0 {vdd}
vgnd vss 0 0
{{holds}}
vpin {{node}} 0 pwl({{pin_pwl}})
{{extra}}
xdut {{pins}} {{cell}}
.options {{options}}
.control
set num_threads=1
set numdgt=17
set wr_singlescale
set wr_vecnames
save v({{node}}) i(vpin) {{save}}
tran {{tstep}} {{tstop}} 0 {{tmax}}
wrdata pincap.txt v({{node}}) i(vpin) {{save}}
.endc
.end
