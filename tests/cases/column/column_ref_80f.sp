two pixels on one column, read in turn at the row time, with 80 fF more on pixel B's ref
* Test input of tests/test_column.py, run through hand_signoff.toml here as
*   signoff sim tests/cases/column/hand_signoff.toml column_ref_80f --corner tt_m40
* It is benches/column.sp with the capacitor Cimbalance alone added, about 1 %
* of Cint, which the hand figure of the selection offset names. A test holds
* the rest of the deck equal to the bench.
* Pixel A is the core's own and pixel B a second pixel cell. Both share col_out,
* col_n and the tail with 30 idle rows, so that the column holds 32 rows. Two
* transients follow one row timing. In the first, the operating point puts A at
* the top of the col_out window, selected and dumped with its vant_ref raised by
* a trim. In the second, A is at zero input. B is dumped at zero input in both.
* Both pixels are released, and B's row takes over from A's make-before-break.
* The second transient then returns to A, which was dumped and released at zero
* input while idle. The rows change three times, twice at zero input.
* B after A at the top is taken against B after A at zero at the same time, so
* that B has the same history in both. A selection moves the floating pix and
* ref by 45 to 135 mV, by an amount that depends on when and from what level the
* pixel was last selected, and col_n follows the selected pair's common level.
* In a single transient B's second selection read 0.6 mV off its first from that
* alone, against a memory of 0.02 mV. B's row is held 0.5 ms past the row time,
* and the first transient ends 0.37 ms past it, which leaves time for a swing of
* 0.5 V with a memory of 0.5 % to settle to 1 mV. tairo.checks.column reads the
* waveforms and prints the figures.
* At ngspice's default reltol of 1e-3 the memory read -0.020 % where 1e-4 and
* 1e-5 read 0.015 % and 0.017 %, on a stand-in of the core at tt_m40, and 1e-4
* took no longer. Most steps are the largest step, on the slow settling of
* col_out. A largest step of 25 us read the memory within 4 % of 10 us.
.options klu reltol=1e-4
.include $ROOT/build/netlist/bias.spice
.include $ROOT/build/netlist/pixel_pair.spice
* 15 frames a second of 32 rows, less 32 us of mux reads a row
.param row_time=2.05m hold=0.5m edge=100n overlap=1u
.param release=20u settle=30u dump=100u
.param change1={release + settle} change2={change1 + row_time + hold}
* The first transient ends before A is dumped again
.param stop_top={change2 - settle - dump} stop_zero={change2 + row_time}
.csparam stop_top={stop_top}
.csparam stop_zero={stop_zero}
Vdd vdd 0 {vdd}
Vss vss 0 0
Vant vant 0 {vant}
Vkeep vkeep 0 {vkeep}
Vbias bias_supply 0 {vdd}
Ibias bias_supply ibias_col {ibias_col}
* The control block sets the trim. It holds until A is dumped again.
Vtrim trim 0 0
Vshape shape 0 pwl(0 1 {change2 - settle - dump/2} 1 {change2 - settle - dump/2 + 1u} 0)
Bref_a vant_ref_a 0 V = v(vant) + v(trim) * v(shape)
Vref_b vant_ref_b 0 {vant}
* ROW LINES
Vrow_a row_a 0 pwl(0 {vcas} {change1 + edge + overlap} {vcas} {change1 + 2*edge + overlap} 0
+ {change2} 0 {change2 + edge} {vcas})
Vrow_b row_b 0 pwl(0 0 {change1} 0 {change1 + edge} {vcas} {change2 + edge + overlap} {vcas}
+ {change2 + 2*edge + overlap} 0)
* DUMPS
* Each pixel is released settle before its row is selected
Vrst_a rst_a 0 pwl(0 {vdd} {release} {vdd} {release + edge} 0 {change2 - settle - dump} 0
+ {change2 - settle - dump + edge} {vdd} {change2 - settle} {vdd} {change2 - settle + edge} 0)
Vrst_ref_a rst_ref_a 0 pwl(0 {vdd} {release} {vdd} {release + edge} 0 {change2 - settle - dump} 0
+ {change2 - settle - dump + edge} {vdd} {change2 - settle} {vdd} {change2 - settle + edge} 0)
Vrst_b rst_b 0 pwl(0 {vdd} {release} {vdd} {release + edge} 0)
Vrst_ref_b rst_ref_b 0 pwl(0 {vdd} {release} {vdd} {release + edge} 0)
Xcore vdd vss pix_a ref_a vant vant_ref_a rst_a rst_ref_a row_a ibias_col col_n col_out vkeep tail
+ readout_core
Xpixel pix_b ref_b vant vant_ref_b rst_b rst_ref_b row_b vkeep tail col_out col_n vss pixel
Cimbalance ref_b vss 80f
* The 30 idle rows, gates at vant, row lines low and keepers on
Vidle idle 0 {vant}
Xidle1 col_out col_n tail idle idle vss vkeep vss pixel_pair
Xidle2 col_out col_n tail idle idle vss vkeep vss pixel_pair
Xidle3 col_out col_n tail idle idle vss vkeep vss pixel_pair
Xidle4 col_out col_n tail idle idle vss vkeep vss pixel_pair
Xidle5 col_out col_n tail idle idle vss vkeep vss pixel_pair
Xidle6 col_out col_n tail idle idle vss vkeep vss pixel_pair
Xidle7 col_out col_n tail idle idle vss vkeep vss pixel_pair
Xidle8 col_out col_n tail idle idle vss vkeep vss pixel_pair
Xidle9 col_out col_n tail idle idle vss vkeep vss pixel_pair
Xidle10 col_out col_n tail idle idle vss vkeep vss pixel_pair
Xidle11 col_out col_n tail idle idle vss vkeep vss pixel_pair
Xidle12 col_out col_n tail idle idle vss vkeep vss pixel_pair
Xidle13 col_out col_n tail idle idle vss vkeep vss pixel_pair
Xidle14 col_out col_n tail idle idle vss vkeep vss pixel_pair
Xidle15 col_out col_n tail idle idle vss vkeep vss pixel_pair
Xidle16 col_out col_n tail idle idle vss vkeep vss pixel_pair
Xidle17 col_out col_n tail idle idle vss vkeep vss pixel_pair
Xidle18 col_out col_n tail idle idle vss vkeep vss pixel_pair
Xidle19 col_out col_n tail idle idle vss vkeep vss pixel_pair
Xidle20 col_out col_n tail idle idle vss vkeep vss pixel_pair
Xidle21 col_out col_n tail idle idle vss vkeep vss pixel_pair
Xidle22 col_out col_n tail idle idle vss vkeep vss pixel_pair
Xidle23 col_out col_n tail idle idle vss vkeep vss pixel_pair
Xidle24 col_out col_n tail idle idle vss vkeep vss pixel_pair
Xidle25 col_out col_n tail idle idle vss vkeep vss pixel_pair
Xidle26 col_out col_n tail idle idle vss vkeep vss pixel_pair
Xidle27 col_out col_n tail idle idle vss vkeep vss pixel_pair
Xidle28 col_out col_n tail idle idle vss vkeep vss pixel_pair
Xidle29 col_out col_n tail idle idle vss vkeep vss pixel_pair
Xidle30 col_out col_n tail idle idle vss vkeep vss pixel_pair
.control
* TRIM OF PIXEL A
* Held ops put col_out within 5 mV of 1.445 V with A selected and dumped. The
* first step takes the gain as 200, which the pair has near the top of the
* window, and a higher vant_ref lifts col_out. Secant steps follow until two ops
* bracket the target, and false position (Illinois) after that, because col_out
* bends hard towards its rail and a secant there can throw the next op far
* below. A slope under 1, a trim past 0.1 V or eight ops end the search.
let target = 1.445
let x = 0
let xlast = 0
let mlast = 0
let bracketed = 0
let a = 0
let fa = 0
let ops = 0
let landed = 0
let best = 1
let searching = 1
while searching = 1
  alter vtrim dc = x
  op
  set run = $curplot
  setplot const
  let m = {$run}.v(col_out) - target
  let ops = ops + 1
  if abs(m) < best
    let best = abs(m)
  end
  if abs(m) < 5e-3
    let landed = 1
    let searching = 0
  else
    let xnext = x - m / 200
    if ops > 1
      if m * mlast < 0
        let bracketed = 1
        let a = xlast
        let fa = mlast
      else
        if bracketed = 1
          let fa = fa / 2
        end
      end
      if bracketed = 1
        let xnext = x - m * (x - a) / (m - fa)
      else
        let slope = (m - mlast) / (x - xlast)
        if slope < 1
          let searching = 0
        else
          let xnext = x - m / slope
        end
      end
    end
    let xlast = x
    let mlast = m
    let x = xnext
    if abs(x) > 0.1 or ops >= 8
      let searching = 0
    end
  end
end
* ROWS
if landed = 1
  echo "trim: col_out within 5 mV of $&target V after $&ops ops"
  let top_trim_mv = x * 1e3
  print top_trim_mv
  save v(col_out) v(col_n) v(row_a) v(row_b) v(pix_a) v(ref_a) v(pix_b) v(ref_b)
  set wr_singlescale
  set wr_vecnames
  tran 1u $&stop_top 0 25u
  wrdata column_top.txt v(col_out) v(col_n) v(row_a) v(row_b) v(pix_a) v(ref_a) v(pix_b) v(ref_b)
  alter vtrim dc = 0
  tran 1u $&stop_zero 0 25u
  wrdata column_zero.txt v(col_out) v(col_n) v(row_a) v(row_b) v(pix_a) v(ref_a) v(pix_b) v(ref_b)
else
  echo "no trim: col_out is at best $&best V from $&target V after $&ops ops"
end
.endc
.end
