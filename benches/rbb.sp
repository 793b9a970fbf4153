* ------------------------------------------------------------
* rbb.sp   reverse-biased well against a well tied to source
* ------------------------------------------------------------

.include ../blocks/mirror.spice
.include ../blocks/ladder.spice
.include ../blocks/preamp.spice
.include ../blocks/amp2.spice
.include ../blocks/latch.spice
.include ../blocks/colsel16.spice
.include timing.spice
.param t_first=-10n                 ; from the discharge's release, column selected
* The operating point's first Newton run is skipped, as in the disturbance
* bench.
.option noopiter

* rails, with the burst in series with the SUB and n-well ties
* A step source in series with each burst source holds a burst of nonzero
* phase at zero until it starts, as in the rig.
vdd   vdd  0    {vdd}
vdig  vdig 0    {vdd}
vsub  sub  subh dc 0 sin(0 0 100meg 0 5e7)
vsubh subh 0    dc 0 pwl(0 0 1 0)
vnw   vnw  vnwh dc 0 sin(0 0 100meg 0 5e7)
vnwh  vnwh vdd  dc 0 pwl(0 0 1 0)
iref  vdd  iref 10u
riref vdd  iref 10meg

* two read paths, 2 kohm tap, fuse at the tap with its meter source
* Path a has the input pair's well at VNW (reverse body bias), path b has it
* tied to the pair's sources.
xmirror_a vdd 0 sub vnw iref ben bl_a force_a pbias_a mirror
xladder_a vdd 0 sub vnw force_a sense_a ben dis 0 ts2 0 ladder
xpreamp_a vdd 0 sub vnw vnw bls_a sense_a outp_a outn_a cs_a pbias_a ben preamp
xamp2_a   vdd 0 sub vnw outp_a outn_a linp_a linn_a pbias_a ben amp2
xlatch_a  vdd 0 sub vnw linp_a linn_a lclk q_a qb_a latch
xcolsel_a vdd 0 sub vnw bl_a bls_a fa0 fa1 fa1 fa1 fa1 fa1 fa1 fa1 fa1 fa1 fa1 fa1 fa1 fa1 fa1 fa1
+ s0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 dis colsel16
vfa0 fa0 ga0 0
rfa0 ga0 0 2k
rfa1 fa1 0 33.3

iref_b  vdd  iref_b 10u
riref_b vdd  iref_b 10meg
xmirror_b vdd 0 sub vnw iref_b ben bl_b force_b pbias_b mirror
xladder_b vdd 0 sub vnw force_b sense_b ben dis 0 ts2 0 ladder
xpreamp_b vdd 0 sub vnw cs_b bls_b sense_b outp_b outn_b cs_b pbias_b ben preamp
xamp2_b   vdd 0 sub vnw outp_b outn_b linp_b linn_b pbias_b ben amp2
xlatch_b  vdd 0 sub vnw linp_b linn_b lclk q_b qb_b latch
xcolsel_b vdd 0 sub vnw bl_b bls_b fb0 fb1 fb1 fb1 fb1 fb1 fb1 fb1 fb1 fb1 fb1 fb1 fb1 fb1 fb1 fb1
+ s0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 dis colsel16
vfb0 fb0 gb0 0
rfb0 gb0 0 2k
rfb1 fb1 0 33.3

* one fuse read from a settled bias: discharge released at 0, decision at 20 ns
* Both SR outputs are held at 0 through the operating point, so that no run
* starts its decision from the SR pair's balanced point.
.include sequence.spice
vts2  pts2  0 {vdd}
xb_ben  ben  pben  vdig 0 sg13g2_buf_1
xb_ts2  ts2  pts2  vdig 0 sg13g2_buf_1
xb_s0   s0   ps0   vdig 0 sg13g2_buf_1
xb_dis  dis  pdis  vdig 0 sg13g2_buf_1
xb_lclk lclk plclk vdig 0 sg13g2_buf_1
.ic v(q_a)=0 v(q_b)=0

.control
* loop state, kept in the const plot across analyses
* Each two-element vector holds path a, then path b. The two paths' searches
* run side by side, one transient serving both.
let rail = 0
let item = 0
let amp = 0
let phase = 0
let start = 0
let start_end = 0
let hold = 0
let stride = 0
let strides = 0
let count = 0
let busy = 0
let path = 0
let probe_a = 0
let probe_b = 0
let centre = 0*vector(2)
let qread = 0*vector(2)
let qcentre = 0*vector(2)
let dir = 0*vector(2)
let near = 0*vector(2)
let far = 0*vector(2)
let found = 0*vector(2)
let low = 0*vector(2)
let high = 0*vector(2)
let quiet = 0*vector(2)
let peak = 0*vector(2)
let rss = 0
let failed = 0
let vin_rbb_uv = 0
let vin_tied_uv = 0
let gain_db = 0
save v(q_a) v(q_b) v(vdd) v(vnw) v(cs_a)

* burst starts, 5 and 1 ns before the decision, as in the disturbance bench
let starts = 0*vector(2)
let starts[0] = t_latch - 5n
let starts[1] = t_latch - 1n
let nstart = length(starts)
let nitem = 1 + 2*nstart
let shifts_a = 0*vector(nitem)
let shifts_b = 0*vector(nitem)

* resolution
* Every search ends on a window of at most 6.25 uV whose two ends decided 0
* and 1, so that the two paths' peaks, some 100 uV, compare to about 1 dB.
let res = 6.25u

op
let const.rail = v(vdd)

* body effect of the input pair at the operating point
* One finger group of each pair (xmia1, a BLS-side device), with the
* discharge held: the inputs sit near 0 as at the read's start and CS at
* some 0.47 V. gmb/gm is what the well's burst gains on its way to the
* drain current against the gate's, with the well at VNW (a, reverse bias
* VDD - CS) and at CS (b, none).
let gm_a = @n.xpreamp_a.xmia1.nsg13_lv_pmos[gm]
let gmb_a = @n.xpreamp_a.xmia1.nsg13_lv_pmos[gmb]
let gm_b = @n.xpreamp_b.xmia1.nsg13_lv_pmos[gm]
let gmb_b = @n.xpreamp_b.xmia1.nsg13_lv_pmos[gmb]
let vsb_a = v(vnw) - v(cs_a)
let gmb_gm_a = gmb_a/gm_a
let gmb_gm_b = gmb_b/gm_b
let body_db = 20*log10(gmb_gm_b/gmb_gm_a)
print vsb_a gm_a gm_b gmb_gm_a gmb_gm_b body_db

let const.item = 0
while item lt nitem
  * burst of this item: 0 is quiet, then a sine and a cosine a start
  let const.amp = 0
  let const.start = t_latch
  let const.phase = 0
  if item gt 0
    let const.amp = 10m
    let const.start = starts[floor((item - 1)/2)]
    let const.phase = 90*(item - 1 - 2*floor((item - 1)/2))
  end
  let const.start_end = start + 10p
  let const.hold = -amp*sin(phase*pi/180)
  alter @vsub[sin] = [ 0 $&amp 100meg $&start 5e7 $&phase ]
  alter @vnw[sin] = [ 0 $&amp 100meg $&start 5e7 $&phase ]
  alter @vsubh[pwl] = [ 0 $&hold $&start $&hold $&start_end 0 ]
  alter @vnwh[pwl] = [ 0 $&hold $&start $&hold $&start_end 0 ]

  * window about the expected flip point
  * Quiet: from a meter source of -3 % of the tap's 30 mV, in strides of
  * 0.4 mV, up to 12 %. Bursts: from each path's quiet flip point in strides
  * of 50 uV, up to 1.2 mV.
  let const.centre[0] = quiet[0]
  let const.centre[1] = quiet[1]
  let const.stride = 8*res
  let const.strides = 24
  if item eq 0
    let const.centre[0] = -0.9m
    let const.centre[1] = -0.9m
    let const.stride = 64*res
    let const.strides = 9
  end

  * the centres' decisions give the sides
  let const.probe_a = centre[0]
  let const.probe_b = centre[1]
  alter vfa0 dc = $&probe_a
  alter vfb0 dc = $&probe_b
  tran 20p $&t_capture 0 1n
  let const.qcentre[0] = v(q_a)[length(v(q_a)) - 1] gt rail/2
  let const.qcentre[1] = v(q_b)[length(v(q_b)) - 1] gt rail/2
  let const.path = 0
  while path lt 2
    let const.dir[path] = 1 - 2*qcentre[path]
    let const.near[path] = centre[path]
    let const.far[path] = centre[path] + dir[path]*stride
    let const.found[path] = 0
    let const.path = path + 1
  end

  * strides until each path's Q changes
  let const.count = 0
  while count lt strides
    let const.probe_a = far[0]
    let const.probe_b = far[1]
    alter vfa0 dc = $&probe_a
    alter vfb0 dc = $&probe_b
    tran 20p $&t_capture 0 1n
    let const.qread[0] = v(q_a)[length(v(q_a)) - 1] gt rail/2
    let const.qread[1] = v(q_b)[length(v(q_b)) - 1] gt rail/2
    let const.path = 0
    while path lt 2
      if found[path] eq 0
        if qread[path] ne qcentre[path]
          let const.found[path] = 1
        else
          let const.near[path] = far[path]
          let const.far[path] = far[path] + dir[path]*stride
        end
      end
      let const.path = path + 1
    end
    let const.count = count + 1
    if (found[0] + found[1]) eq 2
      let const.count = strides
    end
  end

  * bisection of both windows, each down to the resolution
  if (found[0] + found[1]) eq 2
    let const.path = 0
    while path lt 2
      let const.low[path] = near[path]
      let const.high[path] = far[path]
      if far[path] lt near[path]
        let const.low[path] = far[path]
        let const.high[path] = near[path]
      end
      let const.path = path + 1
    end
    let const.busy = 1
    while busy eq 1
      let const.probe_a = (low[0] + high[0])/2
      let const.probe_b = (low[1] + high[1])/2
      alter vfa0 dc = $&probe_a
      alter vfb0 dc = $&probe_b
      tran 20p $&t_capture 0 1n
      let const.qread[0] = v(q_a)[length(v(q_a)) - 1] gt rail/2
      let const.qread[1] = v(q_b)[length(v(q_b)) - 1] gt rail/2
      let const.busy = 0
      let const.path = 0
      while path lt 2
        if high[path] - low[path] gt 1.001*res
          if qread[path] eq 1
            let const.high[path] = (low[path] + high[path])/2
          else
            let const.low[path] = (low[path] + high[path])/2
          end
        end
        if high[path] - low[path] gt 1.001*res
          let const.busy = 1
        end
        let const.path = path + 1
      end
    end
    if item eq 0
      let const.quiet[0] = (low[0] + high[0])/2
      let const.quiet[1] = (low[1] + high[1])/2
    else
      let const.shifts_a[item] = (low[0] + high[0])/2 - quiet[0]
      let const.shifts_b[item] = (low[1] + high[1])/2 - quiet[1]
    end
  else
    * no decision change inside the range: a failing figure
    echo "rbb: no flip point inside the window, search $&item"
    let const.failed = 1
  end
  let const.item = item + 1
end

* peak over phase and starts of each path
let const.item = 0
while item lt nstart
  let const.rss = sqrt(shifts_a[1 + 2*item]^2 + shifts_a[2 + 2*item]^2)
  if rss gt peak[0]
    let const.peak[0] = rss
  end
  let rss_a_uv = floor(1e6*rss + 0.5)
  let const.rss = sqrt(shifts_b[1 + 2*item]^2 + shifts_b[2 + 2*item]^2)
  if rss gt peak[1]
    let const.peak[1] = rss
  end
  let rss_b_uv = floor(1e6*rss + 0.5)
  let from_ns = 1e9*(starts[item] - t_latch)
  echo "rbb burst starting at $&from_ns ns from the decision: peak over phase $&rss_a_uv uV with the well at VNW, $&rss_b_uv uV with the well at the sources"
  let const.item = item + 1
end
let const.vin_rbb_uv = 1e6*peak[0]
let const.vin_tied_uv = 1e6*peak[1]
let quiet_a_uv = floor(1e6*quiet[0] + 0.5)
let quiet_b_uv = floor(1e6*quiet[1] + 0.5)
echo "rbb quiet flip on the meter source: $&quiet_a_uv uV with the well at VNW, $&quiet_b_uv uV with the well at the sources"
echo "rbb peak: $&vin_rbb_uv uV with the well at VNW, $&vin_tied_uv uV with the well at the sources"
let const.gain_db = 20*log10(vin_tied_uv/vin_rbb_uv)
if failed eq 1
  let const.gain_db = -1000
end
print gain_db
.endc
