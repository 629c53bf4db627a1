input offset, the differential input at which col_out equals col_n
* A secant on the held input, with the servo off, takes most crossings in three
* ops. Each op is run at the input it reads, so the op that lands within 10 uV
* of col_n is itself the confirmation. A secant that stalls, as on a rail where
* col_out hardly moves, or steps past 0.2 V, hands over to the servo. So does a
* col_out more than 0.1 V from col_n at zero input, where the core compresses
* towards its rails and the secant would spend several ops before it stalls.
* The servo drives pix from the difference between col_out and col_n, so that
* one op lands near the crossing. A higher pix pulls col_out down, so the loop
* is negative. Its gain is 10,000, and a tanh bounds it to 0.2 V either side of
* ref. The servo's output is the node delta, referred to ground and a thousand
* times the input, because ngspice's tolerance on a node is relative to its
* level, near 1 mV on pix itself, with a floor of 1 uV (vntol) that at the input
* left col_out up to 0.2 mV off col_n in two samples of the extracted core.
* That tolerance still grows with the offset, so the secant starts again from
* the servo's input. The held op nearest the crossing gives vos_mv if col_out
* sits within 0.1 mV of col_n there, which is under 1 uV at the input at a gain
* of 100. A crossing that the tanh holds out of reach leaves col_out far from
* col_n, and prints no vos_mv.
.options klu
.include $ROOT/build/netlist/bias.spice
Vdd vdd 0 {vdd}
Vss vss 0 0
Vref ref 0 {vant}
Vhold held ref 0
Vservo servo 0 10k
Bservo delta 0 V = 200 * tanh(v(servo) * (v(col_out) - v(col_n)) / 0.2)
Epix pix held delta 0 1m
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
alter vservo dc = 0
let x = 0
let xlast = 0
let mlast = 0
let phase = 1
let ops = 0
let best = 1
let xbest = 0
let landed = 0
let searching = 1
while searching = 1
* SECANT
  alter vhold dc = x
  op
  set run = $curplot
  setplot const
  let m = {$run}.v(col_out) - {$run}.v(col_n)
  let ops = ops + 1
  if abs(m) < best
    let best = abs(m)
    let xbest = x
  end
  let ended = 0
  if abs(m) < 1e-5
    let landed = 1
    let ended = 1
  else
    * The first step assumes a gain of -100
    let slope = -100
    if ops > 1
      let slope = (m - mlast) / (x - xlast)
    end
    if slope > -1
      let ended = 1
    else
      let xlast = x
      let mlast = m
      let x = x - m / slope
      if abs(x) > 0.2 or ops >= 5
        let ended = 1
      end
    end
    if phase = 1 and ops = 1 and abs(m) > 0.1
      let ended = 1
    end
  end
  let searching = 1 - ended
* SERVO
  if ended = 1 and landed = 0 and phase = 1
    echo "servo: the secant stopped after $&ops ops"
    alter vservo dc = 10k
    alter vhold dc = 0
    op
    set run = $curplot
    setplot const
    let x = {$run}.v(pix) - {$run}.v(ref)
    alter vservo dc = 0
    let phase = 2
    let ops = 0
    let searching = 1
  end
end
if landed = 1 and phase = 1
  echo "secant: col_out within 10 uV of col_n after $&ops ops"
end
if landed = 1 and phase = 2
  echo "secant from the servo's input: col_out within 10 uV of col_n after $&ops ops"
end
if best < 1e-4
  let vos_mv = xbest * 1e3
  print vos_mv
else
  echo "no crossing: col_out is at best $&best V from col_n"
end
.endc
.end
