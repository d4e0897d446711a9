* divider chain measurement
* The including deck sets flist and names its nets spine, clk, ck, qa, qb, q, vdd and vchain.
.control
set allok = 1
foreach f $flist
  alterparam fin = $f
  reset
  let tstop = 96/$f
  let tstep = 0.02/$f
  tran $&tstep $&tstop 0 $&tstep
  let tin = 1/$f
  let vsup = v(vdd)[0]
  let vh = vsup/2
  echo
  echo fin = $f
  let found = 1

  * time the final q over two periods
  let tq1 = -1
  let tq2 = -1
  let tq3 = -1
  let tf1 = -1
  meas tran tq1 when v(q)=$&vh rise=1
  meas tran tq2 when v(q)=$&vh rise=2
  meas tran tq3 when v(q)=$&vh rise=3
  meas tran tf1 when v(q)=$&vh fall=1
  if tq1 < 0 | tq2 < 0 | tq3 < 0 | tf1 < 0
    let found = 0
  end
  let ratio1 = (tq2-tq1)/tin
  let ratio2 = (tq3-tq2)/tin
  let duty = -1
  if tq2 > tq1
    let duty = (tf1-tq1)/(tq2-tq1)
  end

  * count edges over 64 input cycles from the first q edge
  * The window starts at the output's first edge, because the chain's latency out of reset
  * decides how many output edges a window fixed in time holds.
  let np = length(time)
  let wstart = tq1 - tin/2
  let win = (time gt wstart) * (time lt wstart + 64*tin)
  let win = win[1,np-1]
  let qd = v(q) gt vh
  let cd = v(clk) gt vh
  let qe = (qd[1,np-1] ne qd[0,np-2]) * win
  let cr = (cd[1,np-1] gt cd[0,np-2]) * win
  let q_edges = mean(qe)*length(qe)
  let clk_rises = mean(cr)*length(cr)
  let ratio_count = -1
  if q_edges > 0
    let ratio_count = 2*clk_rises/q_edges
  end

  * average chain power over one output period
  let ichain = 1
  if tq2 > tq1
    meas tran ichain avg i(vchain) from=$&tq1 to=$&tq2
  end
  let power = -ichain*vsup

  * time spine edges, 10 to 90 percent
  let v10 = 0.1*vsup
  let v90 = 0.9*vsup
  let tr10 = -1
  let tr90 = -1
  let tf90 = -1
  let tf10 = -1
  let tr50 = -1
  let tf50 = -1
  meas tran tr10 when v(spine)=$&v10 rise=1 from=$&tq1
  meas tran tr50 when v(spine)=$&vh rise=1 from=$&tr10
  meas tran tr90 when v(spine)=$&v90 rise=1 from=$&tr10
  meas tran tf90 when v(spine)=$&v90 fall=1 from=$&tq1
  meas tran tf50 when v(spine)=$&vh fall=1 from=$&tf90
  meas tran tf10 when v(spine)=$&v10 fall=1 from=$&tf90
  if tr10 < 0 | tr90 < 0 | tf90 < 0 | tf10 < 0 | tr50 < 0 | tf50 < 0
    let found = 0
  end
  let spine_rise = tr90 - tr10
  let spine_fall = tf10 - tf90

  * integrate first clock pin charge over half a cycle centred on each edge
  * The stage alternates state each cycle, so take two edges of each sign.
  let qrise = 0
  let qfall = 0
  let edge = 0
  while edge < 2
    let ta = tr50 + (edge - 0.25)*tin
    let ta2 = ta + tin/2
    let tb = tf50 + (edge - 0.25)*tin
    let tb2 = tb + tin/2
    let qr = 0
    let qf = 0
    meas tran qr integ i(vsense) from=$&ta to=$&ta2
    meas tran qf integ i(vsense) from=$&tb to=$&tb2
    let qrise = qrise + qr/2
    let qfall = qfall + qf/2
    let edge = edge + 1
  end
  let cin = (qrise - qfall)/(2*vsup)
  let cin_rise = qrise/vsup
  let cin_fall = -qfall/vsup

  * trace the final q edge back to its clock edge, stage by stage
  let t8 = tq2 - 4*tin
  let tbq = -1
  meas tran tbq when v(qb)=$&vh rise=1 from=$&t8
  let t2 = tbq - 2*tin
  let taq = -1
  meas tran taq when v(qa)=$&vh rise=1 from=$&t2
  let t1 = taq - tin
  let tck = -1
  meas tran tck when v(ck)=$&vh rise=1 from=$&t1

  * divin inverts, so div2a counts the spine's falling edges
  let t0 = tck - tin
  let tclk = -1
  meas tran tclk when v(clk)=$&vh fall=1 from=$&t0
  if tbq < 0 | taq < 0 | tck < 0 | tclk < 0
    let found = 0
  end
  let delay_divin = tck - tclk
  let delay_div2a = taq - tck
  let delay_div2b = tbq - taq
  let delay_div8 = tq2 - tbq
  let delay_chain = tq2 - tclk

  * time q edges, 10 to 90 percent
  let q_rise = -1
  let q_fall = -1
  meas tran q_rise trig v(q) val=$&v10 rise=2 targ v(q) val=$&v90 rise=2
  meas tran q_fall trig v(q) val=$&v90 fall=1 targ v(q) val=$&v10 fall=1
  if q_rise < 0 | q_fall < 0
    let found = 0
  end

  let ok = found * (abs(q_edges - 4) lt 0.5) * (abs(clk_rises - 64) lt 0.5) * (abs(ratio1-32) lt 0.1) * (abs(ratio2-32) lt 0.1)
  if ok = 0
    set allok = 0
  end
  echo meas_found = $&found
  echo divide_ok = $&ok
  echo ratio = $&ratio1
  echo ratio_next = $&ratio2
  echo ratio_count = $&ratio_count
  echo q_edges = $&q_edges
  echo clk_rises = $&clk_rises
  echo q_duty = $&duty
  echo power_w = $&power
  echo cin_f = $&cin
  echo cin_rise_f = $&cin_rise
  echo cin_fall_f = $&cin_fall
  echo delay_chain_s = $&delay_chain
  echo delay_divin_s = $&delay_divin
  echo delay_div2a_s = $&delay_div2a
  echo delay_div2b_s = $&delay_div2b
  echo delay_div8_s = $&delay_div8
  echo spine_rise_s = $&spine_rise
  echo spine_fall_s = $&spine_fall
  echo q_rise_s = $&q_rise
  echo q_fall_s = $&q_fall
end
echo
echo divide_all = $allok
.endc
