* settle_time clear arc: {{cell}}, one RESET_B slew and one load on every output
* Template of settle_time.nldm. Four segments, one a side state (CLK and D): release RESET_B,
* load 1 with a fast clock edge and D = 1, set the side state, then assert RESET_B with the
* measured ramp and let the outputs settle at their rails.
.include {{header}}
.include {{netlist}}
vsup vdd 0 {vdd}
vgnd vss 0 0
{{ties}}
vclk clk 0 pwl({{clk_pwl}})
vdat d 0 pwl({{d_pwl}})
vrst {{clear}} 0 pwl({{clear_pwl}})
xdut {{pins}} {{cell}}
{{loads}}
.options {{options}}
.control
set num_threads=1
set numdgt=17
set wr_singlescale
set wr_vecnames
save v(clk) v(d) v({{clear}}) {{outs}}
tran {{tstep}} {{tstop}} 0 {{tmax}}
wrdata runs.txt v(clk) v(d) v({{clear}}) {{outs}}
.endc
.end
