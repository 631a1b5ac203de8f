* RESET_B fall capacitance of sg13g2_dfrbp_1 at tt, CLK = 1, D = 1, holding 1: a second deck
* D rises at 0.3 ns and one clock pulse (1 to 2 ns) loads the 1; CLK rises again at 3 ns and
* stays high. RESET_B falls at 5 ns, clearing Q, and rises at 7 ns. Ramps are 31 ps (18.6 ps
* between 20% and 80%). The charge of the fall is the source current's integral over 0.8 ns
* from the start of the ramp, less the mean current of the 0.2 ns before it times 0.8 ns.
.include {header}
.include {netlist}
vsup vdd 0 1.2
vgnd vss 0 0
vclk clk 0 pwl(0 0 1n 0 1.031n 1.2 2n 1.2 2.031n 0 3n 0 3.031n 1.2)
vd d 0 pwl(0 0 0.3n 0 0.331n 1.2)
vpin reset_b 0 pwl(0 1.2 5n 1.2 5.031n 0 7n 0 7.031n 1.2)
xdut {pins} sg13g2_dfrbp_1
.options reltol=1e-5 abstol=1e-15 chgtol=1e-20
.control
set num_threads=1
tran 1p 9n 0 1p
meas tran qfall integ i(vpin) from=5n to=5.8n
meas tran leak avg i(vpin) from=4.8n to=5n
meas tran qbefore find v(q) at=4.9n
meas tran qafter find v(q) at=6.9n
print qfall leak qbefore qafter
.endc
.end
