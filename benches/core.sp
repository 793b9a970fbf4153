* ------------------------------------------------------------
* core.sp   drawn core alone: intact and blown fuse at each tap
* ------------------------------------------------------------
.include timing.spice
.param t_first=2n

* decision instant: Q is read half a nanosecond before the capture edge
.csparam t_capture = {t_first+t_dis_rise-0.5n}
.csparam t_stop    = {t_first+t_dis_rise}

* rails
vdd   vdd  0 {vdd}
vdig  vdig 0 {vdd}
vsub  sub  0 0
vnw   vnw  vdd 0
iref  vdd  iref 10u
riref vdd  iref 10meg

* core, one column switch and the discharge switch, BL sensed at the switch
xcore vdd 0 sub vnw iref bl bl ben dis ts1 ts2 ts5 lclk q qb efuse_core
xsw   bl  g0   f0 sub sg13_lv_nmos w=6u l=0.13u ng=3 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xdis  bl  gdis 0  sub sg13_lv_nmos w=2u l=0.13u      as=0.68p ad=0.68p ps=4.68u  pd=4.68u
rf0   f0  0 500

* one read from the settled bias, sequencer timing
vben  pben  0 {vdd}
vs0   ps0   0 pulse(0 {vdd} {t_first} 100p 100p {t_sel_fall-100p} 1)
vdis  pdis  0 pulse({vdd} 0 {t_first+t_dis_fall} 100p 100p {t_dis_rise-t_dis_fall-100p} 1)
vlclk plclk 0 pulse(0 {vdd} {t_first+t_lclk_rise} 100p 100p {t_lclk_fall-t_lclk_rise-100p} 1)
* The 2k tap is on until the loop sets the taps, so that SENSE does not
* float in the bench's first operating point.
vts1  pts1  0 0
vts2  pts2  0 {vdd}
vts5  pts5  0 0
xb_ben  ben  pben  vdig 0 sg13g2_buf_1
xb_s0   g0   ps0   vdig 0 sg13g2_buf_1
xb_dis  gdis pdis  vdig 0 sg13g2_buf_1
xb_dcp  dis  pdis  vdig 0 sg13g2_buf_1
xb_lclk lclk plclk vdig 0 sg13g2_buf_1
xb_ts1  ts1  pts1  vdig 0 sg13g2_buf_1
xb_ts2  ts2  pts2  vdig 0 sg13g2_buf_1
xb_ts5  ts5  pts5  vdig 0 sg13g2_buf_1

.control
let tap = 0
let fuse = 0
let errors = 0
let rail = 0
compose fuses values 500 10k
save v(q) v(vdd)
op
let const.rail = v(vdd)
while tap lt 3
  alter vts1 dc = 0
  alter vts2 dc = 0
  alter vts5 dc = 0
  if tap eq 0
    alter vts1 dc = $&rail
  end
  if tap eq 1
    alter vts2 dc = $&rail
  end
  if tap eq 2
    alter vts5 dc = $&rail
  end
  let const.fuse = 0
  while fuse lt 2
    let value = fuses[fuse]
    alter rf0 = $&value
    tran 100p $&t_stop
    meas tran qread find v(q) at=$&t_capture
    let got = qread gt rail/2
    * the 500 ohm fuse must read 0, the 10 kohm one 1
    if got ne fuse
      let const.errors = errors + 1
      echo "core: wrong bit at tap $&tap with fuse $&value"
    end
    let const.fuse = fuse + 1
  end
  let const.tap = tap + 1
end
print errors
.endc
