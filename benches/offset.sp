input offset, the differential input at which col_out equals col_n
* A secant on the held input takes most crossings in three ops. Each op is run
* at the input it reads, so the op that lands within 10 uV of col_n is itself
* the confirmation. A secant that stalls, as on a rail where col_out hardly
* moves, or steps past 0.2 V, hands over to a DC sweep. So does a col_out more
* than 0.1 V from col_n at zero input, where the core compresses towards its
* rails and the secant would spend several ops before it stalls. A higher pix
* pulls col_out down, so the crossing lies above zero input when col_out sits
* above col_n. The sweep runs from zero input that way to 0.2 V in steps of
* 0.5 mV, and a second sweep of 100 steps spans the two points that straddle
* col_n, with a step more at each end. vos_mv is then the crossing interpolated between the two points of the
* second sweep that straddle col_n, each within 10 mV of it. Each point of the
* first sweep may also stand as the nearest op.
* Ops started afresh near such a crossing failed gmin and source stepping on the
* core of two cells under the halved M6 and ran ngspice's transient op for
* minutes, or landed on a second solution with col_n and col_out both near the
* tail's 0.33 V. A sweep follows the solution from zero input instead, and an op
* counts only with col_n above 0.9 V. Otherwise the held op nearest the crossing
* gives vos_mv if col_out sits within 0.1 mV of col_n there, which is under 1 uV
* at the input at a gain of 100. A crossing past 0.2 V either side prints no
* vos_mv.
.options klu
.include $ROOT/build/netlist/bias.spice
Vdd vdd 0 {vdd}
Vss vss 0 0
Vref ref 0 {vant}
Vhold pix ref 0
Vrow row 0 {vcas}
Vkeep vkeep 0 {vkeep}
Vbias bias_supply 0 {vdd}
Ibias bias_supply ibias_col {ibias_col}
* The pixel's detectors are off, so pix and ref follow their sources
Vant vant 0 {vant}
Vantref vant_ref 0 {vant}
Vrst rst 0 0
Vrstref rst_ref 0 0
Xcore vdd vss pix ref vant vant_ref rst rst_ref row ibias_col col_n col_out vkeep tail readout_core
.control
* Values that outlive an op are kept in the const plot
let floor = 0.9
let x = 0
let xlast = 0
let mlast = 0
let mzero = 0
let ops = 0
let best = 1
let xbest = 0
let landed = 0
let swept = 0
let searching = 1
* SECANT
while searching = 1
  alter vhold dc = x
  op
  set run = $curplot
  setplot const
  let m = {$run}.v(col_out) - {$run}.v(col_n)
  let valid = {$run}.v(col_n) gt floor
  let ops = ops + 1
  if ops = 1
    let mzero = m
  end
  if abs(m) < best and valid
    let best = abs(m)
    let xbest = x
  end
  if abs(m) < 1e-5 and valid
    let landed = 1
    let searching = 0
  else
    * The first step assumes a gain of -100
    let slope = -100
    if ops > 1
      let slope = (m - mlast) / (x - xlast)
    end
    let xlast = x
    let mlast = m
    if slope > -1
      let searching = 0
    else
      let x = x - m / slope
      if abs(x) > 0.2 or ops >= 5
        let searching = 0
      end
    end
    if ops = 1 and abs(m) > 0.1
      let searching = 0
    end
  end
end
if landed = 1
  echo "secant: col_out within 10 uV of col_n after $&ops ops"
else
  echo "sweep: the secant stopped after $&ops ops"
* SWEEP
  let direction = 1
  if mzero < 0
    let direction = -1
  end
  let reach = direction * 0.2
  let step = direction * 0.5m
  dc vhold 0 $&reach $&step
  set run = $curplot
  setplot const
  let d = {$run}.v(col_out) - {$run}.v(col_n)
  let xs = {$run}.v(pix) - {$run}.v(ref)
  let ns = {$run}.v(col_n)
  let count = length(d)
  let found = -1
  let i = 0
  while i < count - 1
    if d[i] * d[i + 1] <= 0
      let found = i
      break
    end
    let i = i + 1
  end
  * Each point of the sweep is an op at its own input, so it may stand as the
  * nearest op
  let i = 0
  while i < count
    if abs(d[i]) < best and ns[i] > floor
      let best = abs(d[i])
      let xbest = xs[i]
    end
    let i = i + 1
  end
  if found >= 0
    * One step past each end, because a point of the first sweep converges to
    * within ngspice's tolerance of col_out, which near col_n can put it on the
    * wrong side
    let fine = (xs[found + 1] - xs[found]) / 100
    let a = xs[found] - fine
    let b = xs[found + 1] + fine
    dc vhold $&a $&b $&fine
    set run = $curplot
    setplot const
    let d = {$run}.v(col_out) - {$run}.v(col_n)
    let xs = {$run}.v(pix) - {$run}.v(ref)
    let ns = {$run}.v(col_n)
    let count = length(d)
    let found = -1
    let i = 0
    while i < count - 1
      if d[i] * d[i + 1] <= 0
        let found = i
        break
      end
      let i = i + 1
    end
    if found >= 0
      let xlow = xs[found]
      let xhigh = xs[found + 1]
      let dlow = d[found]
      let dhigh = d[found + 1]
      let nlow = ns[found]
      let nhigh = ns[found + 1]
      if abs(dlow) < 0.01 and abs(dhigh) < 0.01 and nlow > floor and nhigh > floor
        let swept = 1
        let xcross = xlow
        if dhigh ne dlow
          let xcross = xlow - dlow * (xhigh - xlow) / (dhigh - dlow)
        end
        echo "sweep: col_out passes col_n between $&xlow V and $&xhigh V, from $&dlow V to $&dhigh V"
      end
    end
  end
end
if landed = 1
  let vos_mv = xbest * 1e3
  print vos_mv
else
  if swept = 1
    let vos_mv = xcross * 1e3
    print vos_mv
  else
    if best < 1e-4
      let vos_mv = xbest * 1e3
      print vos_mv
    else
      echo "no crossing: col_out is at best $&best V from col_n"
    end
  end
end
.endc
.end
