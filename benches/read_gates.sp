* ------------------------------------------------------------
* read_gates.sp   routed sequencer on the kit's transistors, first read
* ------------------------------------------------------------
* The read bench's first read (mode 00, EN rising at 25 ns) through the
* flow's routed efuse_seq on the kit's standard-cell transistors, from its
* own supply. Each output that goes to the analog blocks drives an
* sg13g2_buf_1 like the rig's drivers, whose own supply (and the analog
* pins' charge) the read deck meters as vdig; DOUT and DONE each drive
* 20 fF, a processor input and its route. Q comes from a source that gives
* the latch's answer for each read: 0 for the low check, 1 for the high
* check, then the row 1001 1101 0010 1011, valid 1 ns after the latch clock
* rises until it falls. read.tcl includes timing.spice, the cells and
* the routed netlist (efuse_seq_gates).

* A gate-level run's average supply needs no tighter tolerance than
* ngspice's default: with KLU, reltol 1e-3 read 115.99 uA where 1e-4 read
* 115.92 uA on this netlist, in less than half the CPU time, and KLU took a
* quarter less time than the default solver. Trapezoidal integration took
* 11 % less time than gear over the first 600 ns with the same figure
* (107.49 against 107.44 uA), and without the 1 ns maximum step the run
* took three times as long. Scratch runs at tt. This deck runs no .noise,
* which KLU breaks (kit notes).
.option klu method=trap reltol=1e-3

* first check read's select edge: EN's rise at 25 ns, two clocks of the
* enable synchroniser, IDLE, then 16 clocks of SETTLE (rtl/efuse_seq.sv)
.param t_row    = 400n
.param t_q_rise = {t_lclk_rise+1n}
.csparam t_lclk_first = {t_row+t_lclk_rise}

vseq  vseq  0 {vdd}
vload vload 0 {vdd}
vclk  pclk  0 pulse(0 {vdd} 0 100p 100p 9.9n 20n)
ven   pen   0 pwl(0 0 25n 0 25.1n {vdd})
vporn pporn 0 {vdd}
vtm1  ptm1  0 0
vtm0  ptm0  0 0

* latch answer, high for the reads k = 1 (high check) and 2 + fuse for the
* blown fuses 0, 3, 4, 5, 7, 10, 12, 14 and 15
vq pq 0 pwl(0 0
+ {t_row+1*t_read+t_q_rise} 0 {t_row+1*t_read+t_q_rise+100p} {vdd} {t_row+1*t_read+t_lclk_fall} {vdd} {t_row+1*t_read+t_lclk_fall+100p} 0
+ {t_row+2*t_read+t_q_rise} 0 {t_row+2*t_read+t_q_rise+100p} {vdd} {t_row+2*t_read+t_lclk_fall} {vdd} {t_row+2*t_read+t_lclk_fall+100p} 0
+ {t_row+5*t_read+t_q_rise} 0 {t_row+5*t_read+t_q_rise+100p} {vdd} {t_row+5*t_read+t_lclk_fall} {vdd} {t_row+5*t_read+t_lclk_fall+100p} 0
+ {t_row+6*t_read+t_q_rise} 0 {t_row+6*t_read+t_q_rise+100p} {vdd} {t_row+6*t_read+t_lclk_fall} {vdd} {t_row+6*t_read+t_lclk_fall+100p} 0
+ {t_row+7*t_read+t_q_rise} 0 {t_row+7*t_read+t_q_rise+100p} {vdd} {t_row+7*t_read+t_lclk_fall} {vdd} {t_row+7*t_read+t_lclk_fall+100p} 0
+ {t_row+9*t_read+t_q_rise} 0 {t_row+9*t_read+t_q_rise+100p} {vdd} {t_row+9*t_read+t_lclk_fall} {vdd} {t_row+9*t_read+t_lclk_fall+100p} 0
+ {t_row+12*t_read+t_q_rise} 0 {t_row+12*t_read+t_q_rise+100p} {vdd} {t_row+12*t_read+t_lclk_fall} {vdd} {t_row+12*t_read+t_lclk_fall+100p} 0
+ {t_row+14*t_read+t_q_rise} 0 {t_row+14*t_read+t_q_rise+100p} {vdd} {t_row+14*t_read+t_lclk_fall} {vdd} {t_row+14*t_read+t_lclk_fall+100p} 0
+ {t_row+16*t_read+t_q_rise} 0 {t_row+16*t_read+t_q_rise+100p} {vdd} {t_row+16*t_read+t_lclk_fall} {vdd} {t_row+16*t_read+t_lclk_fall+100p} 0
+ {t_row+17*t_read+t_q_rise} 0 {t_row+17*t_read+t_q_rise+100p} {vdd} {t_row+17*t_read+t_lclk_fall} {vdd} {t_row+17*t_read+t_lclk_fall+100p} 0)

xseq vseq 0 pclk pen pporn ptm1 ptm0 pq
+ gs0 gs1 gs2 gs3 gs4 gs5 gs6 gs7 gs8 gs9 gs10 gs11 gs12 gs13 gs14 gs15
+ gdis gdisr gben gts1 gts2 gts5 glclk gdout gdone efuse_seq_gates

* the rig's drivers as loads
xl_s0   ls0   gs0   vload 0 sg13g2_buf_1
xl_s1   ls1   gs1   vload 0 sg13g2_buf_1
xl_s2   ls2   gs2   vload 0 sg13g2_buf_1
xl_s3   ls3   gs3   vload 0 sg13g2_buf_1
xl_s4   ls4   gs4   vload 0 sg13g2_buf_1
xl_s5   ls5   gs5   vload 0 sg13g2_buf_1
xl_s6   ls6   gs6   vload 0 sg13g2_buf_1
xl_s7   ls7   gs7   vload 0 sg13g2_buf_1
xl_s8   ls8   gs8   vload 0 sg13g2_buf_1
xl_s9   ls9   gs9   vload 0 sg13g2_buf_1
xl_s10  ls10  gs10  vload 0 sg13g2_buf_1
xl_s11  ls11  gs11  vload 0 sg13g2_buf_1
xl_s12  ls12  gs12  vload 0 sg13g2_buf_1
xl_s13  ls13  gs13  vload 0 sg13g2_buf_1
xl_s14  ls14  gs14  vload 0 sg13g2_buf_1
xl_s15  ls15  gs15  vload 0 sg13g2_buf_1
xl_dis  ldis  gdis  vload 0 sg13g2_buf_1
xl_disr ldisr gdisr vload 0 sg13g2_buf_1
xl_ben  lben  gben  vload 0 sg13g2_buf_1
xl_ts1  lts1  gts1  vload 0 sg13g2_buf_1
xl_ts2  lts2  gts2  vload 0 sg13g2_buf_1
xl_ts5  lts5  gts5  vload 0 sg13g2_buf_1
xl_lclk llclk glclk vload 0 sg13g2_buf_1
cdout gdout 0 20f
cdone gdone 0 20f

.control
save v(vseq) v(gdone) v(gdout) v(glclk) i(vseq)
tran 50p 2250n 0 1n
meas tran vrail find v(vseq) at=1n
let vmid = vrail/2

* supply over the read deck's window
meas tran iseq avg i(vseq) from=25n to=2150n
let idd_seq_ua = -1e6*iseq

* the latch clock's first edge where the Q source expects it
meas tran tlclk when v(glclk)=vmid rise=1
let lclk_shift_ns = 1e9*(tlclk - t_lclk_first)

* the row out of DOUT after DONE, as the read deck reads it
compose expected values 1 0 0 1 1 1 0 1 0 0 1 0 1 0 1 1
let gate_errors = 0
let tdone = 0
set bits = ""
meas tran tdone when v(gdone)=vmid rise=1 from=2100n to=2250n
if tdone lt 2100n
  let gate_errors = 16
else
  let bit = 0
  while bit lt 16
    let tsample = tdone - (16 - bit)*20n + 10n
    meas tran vbit find v(gdout) at=$&tsample
    let got = vbit gt vmid
    set bits = "$bits$&got"
    if got ne expected[bit]
      let gate_errors = gate_errors + 1
    end
    let bit = bit + 1
  end
end
echo "gates, mode 00, fuse 0 to 15: $bits"
print idd_seq_ua lclk_shift_ns gate_errors
.endc
