input offset, the differential input at which col_out equals col_n
* A secant on the held input takes most crossings in three ops. Each op is run
* at the input it reads, so the op that lands within 10 uV of col_n is itself
* the confirmation. A secant that stalls, as on a rail where col_out hardly
* moves, or steps past 0.2 V, hands over to a bracket search. So does a col_out
* more than 0.1 V from col_n at zero input, where the core compresses towards
* its rails and the secant would spend several ops before it stalls. A higher
* pix pulls col_out down, so the crossing lies above zero input when col_out
* sits above col_n. The bracket search steps the input that way by 1, 2, 4 and
* on to 200 mV until col_out passes col_n, and false position (Illinois) closes
* on the crossing inside the bracket.
* A servo that drove pix from col_out - col_n found the crossing in one op on the
* first core, but on the core of two cells its op under the halved M6 failed
* gmin and source stepping and ran ngspice's transient op for over 15 minutes. A
* DC sweep from zero input converged, but in signoff's HSPICE mode each point
* of it ran gmin stepping, about a second a point. Under the halved M6 an op
* can also land on a second solution with col_n and col_out both near the
* tail's 0.33 V, where they look balanced, so an op counts only with col_n
* above 0.9 V. The held op nearest the crossing gives vos_mv if col_out sits
* within 0.1 mV of col_n there, which is under 1 uV at the input at a gain of
* 100. A crossing past 0.2 V either side prints no vos_mv.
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
  echo "bracket: the secant stopped after $&ops ops"
* BRACKET
  let direction = 1
  if mzero < 0
    let direction = -1
  end
  let a = 0
  let fa = mzero
  let x = direction * 1m
  let bracketed = 0
  let tries = 0
  let searching = 1
  while searching = 1
    alter vhold dc = x
    op
    set run = $curplot
    setplot const
    let m = {$run}.v(col_out) - {$run}.v(col_n)
    let valid = {$run}.v(col_n) gt floor
    let ops = ops + 1
    let tries = tries + 1
    if valid
      if abs(m) < best
        let best = abs(m)
        let xbest = x
      end
      if m * fa <= 0
        let bracketed = 1
        let searching = 0
      else
        let a = x
        let fa = m
        if abs(x) >= 0.2
          let searching = 0
        else
          let x = 2 * x
          if abs(x) > 0.2
            let x = direction * 0.2
          end
        end
      end
    else
      * An op off the valid solution lies at or past the crossing, so the
      * search steps halfway back
      let x = (a + x) / 2
    end
    if tries >= 20
      let searching = 0
    end
  end
* FALSE POSITION
  if bracketed = 1
    echo "bracket: col_out passes col_n between $&a V and $&x V after $&ops ops"
    let b = x
    let fb = m
    let count = 0
    let searching = 1
    if abs(fb) < 1e-5
      let landed = 1
      let searching = 0
    end
    while searching = 1
      let x = b - fb * (b - a) / (fb - fa)
      alter vhold dc = x
      op
      set run = $curplot
      setplot const
      let m = {$run}.v(col_out) - {$run}.v(col_n)
      let valid = {$run}.v(col_n) gt floor
      let ops = ops + 1
      let count = count + 1
      if valid
        if abs(m) < best
          let best = abs(m)
          let xbest = x
        end
        if abs(m) < 1e-5
          let landed = 1
          let searching = 0
        else
          if m * fb < 0
            let a = b
            let fa = fb
          else
            let fa = fa / 2
          end
          let b = x
          let fb = m
        end
      else
        * An op off the valid solution narrows nothing, so the bracket closes
        * from its far end by halving
        let b = (a + b) / 2
        let fb = fb / 2
      end
      if count >= 16
        let searching = 0
      end
    end
    if landed = 1
      echo "false position: col_out within 10 uV of col_n after $&count ops"
    end
  end
end
if best < 1e-4
  let vos_mv = xbest * 1e3
  print vos_mv
else
  echo "no crossing: col_out is at best $&best V from col_n"
end
.endc
.end
