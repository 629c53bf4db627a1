input offset, the differential input at which col_out equals col_n
* A secant on the held input, with the servo off, takes most crossings in three
* ops. Each op is run at the input it reads, so the op that lands within 10 uV
* of col_n is itself the confirmation. A secant that stalls, as on a rail where
* col_out hardly moves, or steps past 0.2 V, hands over to the servo.
* The servo drives pix from the difference between col_out and col_n, so that one
* op lands on the crossing. A higher pix pulls col_out down, so the loop is
* negative. Its gain is 10,000, and a tanh bounds it to 0.2 V either side of
* ref. The servo's output is the node delta, referred to ground and a thousand
* times the input, because ngspice's tolerance on a node is relative to its
* level, near 1 mV on pix itself, with a floor of 1 uV (vntol) that at the input
* left col_out up to 0.2 mV off col_n in two samples of the extracted core.
* A second op with the servo off and pix held at the level
* found confirms the crossing. col_out must then sit within 0.1 mV of col_n,
* which is under 1 uV at the input at a gain of 100, or vos_mv is not printed.
* A crossing that the tanh holds out of reach leaves col_out far from col_n,
* and fails the same way.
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
Xcore vdd vss pix ref row ibias_col col_n col_out vkeep tail readout_core
.control
* SECANT
* Values that outlive an op are kept in the const plot
alter vservo dc = 0
let x = 0
let xlast = 0
let mlast = 0
let ops = 0
let secant = 1
let landed = 0
while secant = 1 and landed = 0
  alter vhold dc = x
  op
  set run = $curplot
  setplot const
  let m = {$run}.v(col_out) - {$run}.v(col_n)
  let ops = ops + 1
  if abs(m) < 1e-5
    let landed = 1
  else
    * The first step assumes a gain of -100
    let slope = -100
    if ops > 1
      let slope = (m - mlast) / (x - xlast)
    end
    let xlast = x
    let mlast = m
    let x = x - m / slope
    if slope > -1 or abs(x) > 0.2 or ops >= 5
      let secant = 0
    end
  end
end
if landed = 1
  echo "secant: col_out within 10 uV of col_n after $&ops ops"
  let vos_mv = x * 1e3
  print vos_mv
else
* SERVO
  echo "servo: the secant stopped after $&ops ops"
  alter vservo dc = 10k
  alter vhold dc = 0
  op
  let found = v(pix) - v(ref)
  alter vservo dc = 0
  alter vhold dc = found
  op
  let miss = v(col_out) - v(col_n)
  if abs(miss) < 1e-4
    let vos_mv = (v(pix) - v(ref)) * 1e3
    print vos_mv
  else
    echo "no crossing: col_out is $&miss V from col_n at the input found"
  end
end
.endc
.end
