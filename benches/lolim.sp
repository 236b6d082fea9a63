diomix lo limiter in place: gate swing, edges and duty
.include cells/diomix.spice

* SUPPLIES
vdd vdd 0 {vdd}
vddlo vddlo 0 {vdd}
vcm vcm 0 0.9

* LO SOURCE
* 600 mV peak differential, 50 ohm per side
vlop losp 0 sin(0 0.3 2.4g)
vlon losn 0 sin(0 -0.3 2.4g)
rlp losp lop 50
rln losn lon 50

* IDLE RF PORT AND IF LOAD
rsp rfp 0 50
rsn rfn 0 50
cip ifp 0 1p
rip ifp 0 10k
cin ifn 0 1p
rin ifn 0 10k

xdut rfp rfn lop lon ifp ifn vcm 0 vdd vddlo 0 diomix

.control
save v(xdut.glp) v(xdut.gln) i(vddlo)
tran 2p 40n 30n

* WINDOW
* the last ten LO periods, with one more ahead so that every chained edge search has room
let period = 1/2.4e9
let t1 = 40e-9
let t0 = t1 - 11 * period
let tw = t1 - 10 * period

* LEVELS
meas tran glp_hi max v(xdut.glp) from=$&tw to=$&t1
meas tran glp_lo min v(xdut.glp) from=$&tw to=$&t1
meas tran gln_hi max v(xdut.gln) from=$&tw to=$&t1
meas tran gln_lo min v(xdut.gln) from=$&tw to=$&t1
meas tran idd_avg avg i(vddlo) from=$&tw to=$&t1
let swing = glp_hi - glp_lo
let gate_max = glp_hi
if gln_hi > glp_hi
  let gate_max = gln_hi
end
let limiter = -1e3 * idd_avg
echo "swing_vpp = $&swing"
echo "gate_max_v = $&gate_max"
echo "limiter_ma = $&limiter"

* EDGES
* 10-90 % of each gate's own swing, every edge of ten periods, each search starting where
* the last edge ended; a rise more than 1.5 periods after the last one means a skipped period,
* and it sets the edge to 1 s so that no edge row can pass
let p10 = glp_lo + 0.1 * (glp_hi - glp_lo)
let p90 = glp_lo + 0.9 * (glp_hi - glp_lo)
let n10 = gln_lo + 0.1 * (gln_hi - gln_lo)
let n90 = gln_lo + 0.9 * (gln_hi - gln_lo)
let glp_rise = 0
let glp_fall = 0
let gln_rise = 0
let gln_fall = 0

let tk = t0
let last = 0
repeat 10
  meas tran a10 when v(xdut.glp)=$&p10 rise=1 td=$&tk
  meas tran a90 when v(xdut.glp)=$&p90 rise=1 td=$&a10
  meas tran b90 when v(xdut.glp)=$&p90 fall=1 td=$&a90
  meas tran b10 when v(xdut.glp)=$&p10 fall=1 td=$&b90
  if a90 - a10 > glp_rise
    let glp_rise = a90 - a10
  end
  if last > 0
    if a10 - last > 1.5 * period
      let glp_rise = 1
    end
  end
  let last = a10
  if b10 - b90 > glp_fall
    let glp_fall = b10 - b90
  end
  let tk = b10
end

let tk = t0
let last = 0
repeat 10
  meas tran c10 when v(xdut.gln)=$&n10 rise=1 td=$&tk
  meas tran c90 when v(xdut.gln)=$&n90 rise=1 td=$&c10
  meas tran d90 when v(xdut.gln)=$&n90 fall=1 td=$&c90
  meas tran d10 when v(xdut.gln)=$&n10 fall=1 td=$&d90
  if c90 - c10 > gln_rise
    let gln_rise = c90 - c10
  end
  if last > 0
    if c10 - last > 1.5 * period
      let gln_rise = 1
    end
  end
  let last = c10
  if d10 - d90 > gln_fall
    let gln_fall = d10 - d90
  end
  let tk = d10
end

let glp_rise = 1e12 * glp_rise
let glp_fall = 1e12 * glp_fall
let gln_rise = 1e12 * gln_rise
let gln_fall = 1e12 * gln_fall
let edge = glp_rise
if glp_fall > edge
  let edge = glp_fall
end
if gln_rise > edge
  let edge = gln_rise
end
if gln_fall > edge
  let edge = gln_fall
end
echo "glp_rise_ps = $&glp_rise"
echo "glp_fall_ps = $&glp_fall"
echo "gln_rise_ps = $&gln_rise"
echo "gln_fall_ps = $&gln_fall"
echo "edge_ps = $&edge"

* DUTY AND CROSSING
* share of ten whole periods with glp above gln; a skipped period reads 0 %
* the crossing is the gate level where glp = gln, against the middle of the swing; the lead is
* how much earlier the rising gate passes its own mid-swing level than the falling gate
let gdiff = v(xdut.glp) - v(xdut.gln)
let pmid = glp_lo + 0.5 * (glp_hi - glp_lo)
let nmid = gln_lo + 0.5 * (gln_hi - gln_lo)
meas tran t_first when gdiff=0 rise=1 td=$&t0
let t_up = t_first
let high = 0
let skipped = 0
let cross_sum = 0
let lead_sum = 0
repeat 10
  meas tran t_down when gdiff=0 fall=1 td=$&t_up
  meas tran t_next when gdiff=0 rise=1 td=$&t_down
  if t_next - t_up > 1.5 * period
    let skipped = 1
  end
  let high = high + t_down - t_up

  let ts = t_up - 0.25 * period
  meas tran x_up find v(xdut.glp) at=$&t_up
  meas tran pr_mid when v(xdut.glp)=$&pmid rise=1 td=$&ts
  meas tran nf_mid when v(xdut.gln)=$&nmid fall=1 td=$&ts
  let ts = t_down - 0.25 * period
  meas tran x_down find v(xdut.glp) at=$&t_down
  meas tran pf_mid when v(xdut.glp)=$&pmid fall=1 td=$&ts
  meas tran nr_mid when v(xdut.gln)=$&nmid rise=1 td=$&ts
  let cross_sum = cross_sum + x_up + x_down
  let lead_sum = lead_sum + nf_mid - pr_mid + pf_mid - nr_mid
  let t_up = t_next
end
let duty = 100 * high / (t_up - t_first)
if skipped > 0
  let duty = 0
end
echo "duty_pct = $&duty"

let cross = cross_sum / 20
let cross_mid = 1e3 * (cross - 0.5 * (pmid + nmid))
let lead = 1e12 * lead_sum / 20
echo "cross_v = $&cross"
echo "cross_mv = $&cross_mid"
echo "lead_ps = $&lead"
.endc
.end
