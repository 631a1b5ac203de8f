* settle_time constraint session: {{cell}}, {{check}}
* Template of settle_time.constraint. The sources are placeholders: every run of the session
* sets the three inputs' waveforms with alter before its transient, so the models load once.
.include {{header}}
.include {{netlist}}
vsup vdd 0 {vdd}
vgnd vss 0 0
vclk clk 0 pwl(0 0 1n 0)
vdat d 0 pwl(0 0 1n 0)
vclr {{clear}} 0 pwl(0 0 1n 0)
xdut {{pins}} {{cell}}
* every output carries the load
{{loads}}
.options {{options}}
.control
set num_threads=1
set numdgt=17
set wr_singlescale
set wr_vecnames
save v(clk) v(d) v({{clear}}) {{outs}}
.endc
.end
