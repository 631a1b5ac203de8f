* settle_time input pin capacitance: {{cell}}, pin {{pin}}
* Template of settle_time.pincap. The pin is driven by an ideal source: it starts at its quiet
* level, goes to 0, then makes two pulses, each a linear ramp 0 -> vdd and back; the first pulse
* sets the cell's state, the second is measured. Every other input is held at the quiet state
* (one source each). The current of the pin's source is written at full precision;
* settle_time.pincap integrates it over each edge of the second pulse (charge over swing), less
* the steady current before the edge times the integration window (leakage is not charge).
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
