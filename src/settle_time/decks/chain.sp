* settle_time whole timed path: {{title}}
* Template of settle_time.pathbench. The synchroniser's cells as transistors on one clock, each
* stage driving the next stage's D and its load, every reset tied inactive. D is held low for
* the first edges, then rises and later falls with setup met, so that each stage's Q rises and
* falls once, a clock period after the one before.
{{includes}}
vsup vdd 0 {vdd}
vgnd vss 0 0
vclk clk 0 pwl({{clk_pwl}})
vdat d 0 pwl({{d_pwl}})
{{instances}}
* the configured load on each stage's Q, beside the next stage's D
{{loads}}
.options {{options}}
.control
set num_threads=1
set numdgt=17
set wr_singlescale
set wr_vecnames
save v(clk) {{saves}}
tran {{tstep}} {{tstop}} 0 {{tmax}}
wrdata runs.txt v(clk) {{saves}}
.endc
.end
