* settle_time clock-to-Q: {{cell}}, one clock slew and one load on {{out}}
* Template of settle_time.nldm. Three rising clock edges, setup and hold met at each:
* the first loads 0, the second (D = 1) makes Q rise, the third (D = 0) makes Q fall.
* The delays and slews of both Q edges come from one run.
.include {{header}}
.include {{netlist}}
vsup vdd 0 {vdd}
vgnd vss 0 0
{{ties}}
vclk clk 0 pwl({{clk_pwl}})
vdat d 0 pwl({{d_pwl}})
xdut {{pins}} {{cell}}
* every output carries the load, the measured one and the other alike
{{loads}}
.options {{options}}
.control
set num_threads=1
set numdgt=17
set wr_singlescale
set wr_vecnames
save v(clk) v(d) {{outs}}
tran {{tstep}} {{tstop}} 0 {{tmax}}
wrdata runs.txt v(clk) v(d) {{outs}}
.endc
.end
