* direct clear arc: {cell}, {state}
.include {header}
.include {netlist}
vsup vdd 0 {vdd}
vgnd vss 0 0
vclk clk 0 pwl(0 0 0.5n 0 0.51n {vdd} 1.8n {vdd} 1.81n {clk_end})
vdat d 0 pwl(0 {vdd} 1.5n {vdd} 1.51n {d_end})
vrst reset_b 0 pwl(0 {vdd} 3n {vdd} {fall_end} 0)
xdut {pins} {cell}
{loads}
.control
set num_threads=1
tran 1p 5n 0 1p
meas tran tclear trig v(reset_b) val={half} fall=1 targ v(q) val={half} fall=1
print tclear
.endc
.end
