* settle_time balance session: {{cell}}, data {{edge}}, one model load
* Template of settle_time.balance. Every run of the session is one transient: CLK rises at
* t0 (loads the new value), D moves to the old value, CLK rises at t1 (loads it), D moves to the
* new value, CLK rises again at t2 (the decision).
* The data edge moves by two paths (design review DR11): its coarse start time tdc, which
* ngspice substitutes with 6 significant digits, and a fine part as a voltage offset dV added
* on the linear data ramp only (efine times the unit window vwin), which keeps full double
* precision: dt = dV / slope, and the rails stay where they are.
* Runs: the fixed list (fc, ff); then a bisection between xn (new value) and xk (old value)
* on the coarse time (mode 1) or on the fine offset (mode 0); then the sweep sw about the
* final bracket. Each run appends time, CLK, D and Q to runs.txt and prints k, c, x and vq.
* Re-balancing pulses, where a search asks for them: a triangular current of 20 ps drawn from a
* storage node of the latch by an independent source, its amplitude written as a number (full
* double precision, unlike a parameter). Such a deck holds one run.
* The options (settle_time.balance.Setup) hold every run of a session on one time grid.
.include {{header}}
.include {{netlist}}
.param tdc={{coarse}}
vsup vdd 0 {vdd}
vgnd vss 0 0
{{ties}}
vclk clk 0 pwl({{clk_pwl}})
vdat d0 0 pwl(0 {{d_new}} {{t_old}} {{d_new}} {{t_old_end}} {{d_old}} {tdc} {{d_old}} {tdc+{{d_ramp}}} {{d_new}})
* The window is 1 on the ramp and 0 off it, with 10 fs edges at the ramp's corners: an offset
* held on the rails as well moved the balance point about four times as far as the edge did.
vwin w 0 pwl(0 0 {tdc} 0 {tdc+{{eps}}} 1 {tdc+{{d_ramp_in}}} 1 {tdc+{{d_ramp}}} 0)
efine d d0 w 0 0
{{pulses}}xdut {{pins}} {{cell}}
* every output carries the load (Q and, where the cell has it, Q_N)
{{loads}}
.options {{options}}
.control
set num_threads=1
set numdgt=17
set wr_singlescale
set wr_vecnames
set appendwrite
save v(clk) v(d) v({{q}}){{saves}}
let vdd = {{vdd}}
let newv = {{new_level}}
let dslope = {{dslope}}
let mode = {{mode}}
let nfix = {{n_fixed}}
let nbis = {{n_bisect}}
let nsw = {{n_sweep}}
compose fc values {{fixed_coarse}}
compose ff values {{fixed_fine}}
compose sw values {{sweep}}
let cur = {{coarse}}
let xn = {{x_new}}
let xk = {{x_keep}}
let total = nfix + nbis + nsw
let k = 0
let c = cur
let x = 0
let m = 0
let dv = 0
let vq = 0
let isnew = 0
let bad = 0
while k < total
  if k < nfix
    let c = fc[k]
    let x = ff[k]
  else
    if k < nfix + nbis
      let m = (xn + xk) / 2
      if mode = 1
        let c = m
      else
        let x = m
      end
    else
      let x = (xn + xk) / 2 + sw[k - nfix - nbis]
    end
  end
  if c ne cur
    alterparam tdc = $&c
    reset
    let cur = c
  end
  let dv = x * dslope
  alter efine gain = dv
  tran {{tstep}} {{tstop}} {{tstart}} {{tmax}}
  let vq = v({{q}})[length(v({{q}})) - 1]
  let isnew = abs(vq - newv) lt vdd / 2
  print k
  print c
  print x
  print vq
  wrdata runs.txt v(clk) v(d) v({{q}}){{saves}}
  destroy all
  if k lt nfix
    if nbis gt 0
      if k = 0
        if isnew = 0
          let bad = 1
        end
      end
      if k = 1
        if isnew = 1
          let bad = 1
        end
      end
    end
  else
    if k lt nfix + nbis
      if isnew
        let xn = m
      else
        let xk = m
      end
    end
  end
  if bad
    echo settle_time: the start does not bracket the balance point
    let total = 0
  end
  let k = k + 1
end
print xn
print xk
.endc
.end
