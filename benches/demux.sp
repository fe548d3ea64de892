Demux level clocked by the converter's own cki, PRBS7 over the four slicer streams
* ------------------------------------------------------------------------------
* demux.sp  Demux level testbench on the converter's own clock
* ------------------------------------------------------------------------------

.include "spice/demux.spice"
.include "spice/clock_wires.spice"

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

* The drivers and the clock path have their own supplies, so idd_ma is the
* level alone.
vdd     vdd     0  {vdd}
vdrive  vdrive  0  {vdd}
vclk    vclk    0  {vdd}

* ------------------------------------------------------------------------------
* Interpolator clock at the corner
* ------------------------------------------------------------------------------

* The corner is recognised from its supply and temperature, because the deck
* is given no corner name. Swing and slope are the least over all 64 codes in
* the pi testbench and the common mode is the middle of its range (phase
* interpolator datasheet, section 5). The clock-to-output delay is that of the
* D0 slicer with a 100 mV input (sampler bank datasheet, section 5).
.func by_corner(tt, ss_hot, ss_cold, ff_cold)
+ {vdd > 1.85 ? ff_cold : (vdd > 1.75 ? tt : (temper > 40 ? ss_hot : ss_cold))}

*                                 tt       ss_hot   ss_cold  ff_cold
bswing   swing    0 v = by_corner(0.979,   0.792,   0.814,   1.222)
bslope   slope    0 v = by_corner(3.10,    2.53,    2.66,    3.15)
bcm      cm       0 v = by_corner(1.3465,  1.3155,  1.3345,  1.3825)
bck_to_q ck_to_q  0 v = by_corner(241.9,   329.3,   293.6,   182.2)

* Swing in Vppd, slope in mV/ps at the crossing, common mode in V, clock to
* output in ps. shift (ns) places the rising crossing and release (ns) the
* end of reset. Both are set by the first run below.
vshift   shift    0  0
vrelease release  0  6.2

* Trapezoid of the given swing and crossing slope with rounded corners,
* written as a B-source, because the breakpoints of a PULSE cost a third of
* the lane's Newton iterations.
.func rounded(x) {(sqrt((x + 1) * (x + 1) + 0.01) - sqrt((x - 1) * (x - 1) + 0.01)) / 2}
.func triangle(u) {4 * abs(u - 0.25 - floor(u - 0.25) - 0.5) - 1}
.func trapezoid(u, m) {rounded(m * triangle(u)) / rounded(m)}

bpii_p  pii_src_p 0 v = v(cm) + 0.25 * v(swing)
+ * trapezoid(time / 1n - v(shift), v(slope) / (2 * v(swing)))
bpii_n  pii_src_n 0 v = v(cm) - 0.25 * v(swing)
+ * trapezoid(time / 1n - v(shift), v(slope) / (2 * v(swing)))
rpii_p  pii_src_p pii_p  50
rpii_n  pii_src_n pii_n  50

xwires  0 0 0 0 pii_p pii_n 0 0 0 clock_wires

* ------------------------------------------------------------------------------
* D0 converter and its loads, as placed in the sampler bank
* ------------------------------------------------------------------------------

xconv_d0  pii_p pii_n vclk conv_d0 conv_d0_b vclk 0 cml_to_cmos

xbuf_d0_a conv_d0 0 0 vclk vclk ck_d0_b sky130_fd_sc_hd__inv_2
xbuf_d0_b ck_d0_b 0 0 vclk vclk ck_d0   sky130_fd_sc_hd__inv_4
cw_d0     ck_d0   0 5f
xcopy_i   conv_d0 0 0 vclk vclk cki     sky130_fd_sc_hd__clkbuf_4

* The D0 slicer is the clock pin's load only. Its input is held apart.
vdin_p    din_src_p 0 1.25
vdin_n    din_src_n 0 1.15
rdin_p    din_src_p din_p 200
rdin_n    din_src_n din_n 200
xslice_d0 din_p din_n ck_d0 slice_p slice_n vclk 0 strongarm_slicer

* ------------------------------------------------------------------------------
* Reset
* ------------------------------------------------------------------------------

* Released half a period before a rising edge of cki, as the sequencer's
* reset would be between edges.
brst    rst_src  0  v = {vdd} * 0.5 * (1 - tanh((time / 1n - v(release)) / 0.02))
rrst    rst_src  rst_drive 50
xrst_a  rst_drive 0 0 vdrive vdrive rst_mid  sky130_fd_sc_hd__inv_2
xrst_b  rst_mid   0 0 vdrive vdrive rst      sky130_fd_sc_hd__inv_2

* ------------------------------------------------------------------------------
* Slicer outputs
* ------------------------------------------------------------------------------

* PRBS7 (x^7 + x^6 + 1, seed all ones) taken in time order D0, E0, D1, E1, so
* that serial bit 4j + 0..3 is sample j of D0, E0, D1 and E1. Each source
* changes 250 ps after its sampling instant (0, 250, 500 and 750 ps into the
* period) and holds for 1 ns. The clock is placed so that D0 changes at the
* ports one slicer clock-to-output after the rising edge of ck_d0, as in the
* lane.
vd0 d0_src 0 pwl(
+ 0 0 230p 0 270p {vdd} 2230p {vdd} 2270p 0 5230p 0 5270p {vdd}
+ 6230p {vdd} 6270p 0 8230p 0 8270p {vdd} 9230p {vdd} 9270p 0 11230p 0
+ 11270p {vdd} 13230p {vdd} 13270p 0 14230p 0 14270p {vdd} 16230p {vdd}
+ 16270p 0 17230p 0 17270p {vdd} 18230p {vdd} 18270p 0 19230p 0
+ 19270p {vdd} 21230p {vdd} 21270p 0 22230p 0 22270p {vdd} 26230p {vdd}
+ 26270p 0 27230p 0 27270p {vdd} 29230p {vdd} 29270p 0 32230p 0
+ 32270p {vdd} 34230p {vdd} 34270p 0 35230p 0 35270p {vdd} 36230p {vdd}
+ 36270p 0 38230p 0 38270p {vdd} 39230p {vdd} 39270p 0 40230p 0
+ 40270p {vdd} 43230p {vdd} 43270p 0 44230p 0 44270p {vdd} 47230p {vdd}
+ 47270p 0 49230p 0 49270p {vdd} 51230p {vdd} 51270p 0 53230p 0
+ 53270p {vdd} 54230p {vdd} 54270p 0 55230p 0 55270p {vdd} 56230p {vdd}
+ 56270p 0 57230p 0 57270p {vdd} 58230p {vdd} 58270p 0 59230p 0
+ 59270p {vdd} 66230p {vdd} 66270p 0 72230p 0 72270p {vdd} 73230p {vdd}
+ 73270p 0 78230p 0 78270p {vdd} 80230p {vdd} 80270p 0 84230p 0
+ 84270p {vdd} 85230p {vdd} 85270p 0 86230p 0 86270p {vdd} 87230p {vdd}
+ 87270p 0 90230p 0 90270p {vdd} 94230p {vdd} 94270p 0 96230p 0
+ 96270p {vdd} 97230p {vdd} 97270p 0
+ )
ve0 e0_src 0 pwl(
+ 0 0 480p 0 520p {vdd} 2480p {vdd} 2520p 0 3480p 0 3520p {vdd}
+ 4480p {vdd} 4520p 0 6480p 0 6520p {vdd} 7480p {vdd} 7520p 0 8480p 0
+ 8520p {vdd} 11480p {vdd} 11520p 0 12480p 0 12520p {vdd} 15480p {vdd}
+ 15520p 0 17480p 0 17520p {vdd} 19480p {vdd} 19520p 0 21480p 0
+ 21520p {vdd} 22480p {vdd} 22520p 0 23480p 0 23520p {vdd} 24480p {vdd}
+ 24520p 0 25480p 0 25520p {vdd} 26480p {vdd} 26520p 0 27480p 0
+ 27520p {vdd} 34480p {vdd} 34520p 0 40480p 0 40520p {vdd} 41480p {vdd}
+ 41520p 0 46480p 0 46520p {vdd} 48480p {vdd} 48520p 0 52480p 0
+ 52520p {vdd} 53480p {vdd} 53520p 0 54480p 0 54520p {vdd} 55480p {vdd}
+ 55520p 0 58480p 0 58520p {vdd} 62480p {vdd} 62520p 0 64480p 0
+ 64520p {vdd} 65480p {vdd} 65520p 0 68480p 0 68520p {vdd} 69480p {vdd}
+ 69520p 0 70480p 0 70520p {vdd} 72480p {vdd} 72520p 0 74480p 0
+ 74520p {vdd} 77480p {vdd} 77520p 0 78480p 0 78520p {vdd} 79480p {vdd}
+ 79520p 0 80480p 0 80520p {vdd} 81480p {vdd} 81520p 0 83480p 0
+ 83520p {vdd} 88480p {vdd} 88520p 0 89480p 0 89520p {vdd} 90480p {vdd}
+ 90520p 0 94480p 0 94520p {vdd} 97480p {vdd} 97520p 0
+ )
vd1 d1_src 0 pwl(
+ 0 0 730p 0 770p {vdd} 2730p {vdd} 2770p 0 8730p 0 8770p {vdd}
+ 9730p {vdd} 9770p 0 14730p 0 14770p {vdd} 16730p {vdd} 16770p 0
+ 20730p 0 20770p {vdd} 21730p {vdd} 21770p 0 22730p 0 22770p {vdd}
+ 23730p {vdd} 23770p 0 26730p 0 26770p {vdd} 30730p {vdd} 30770p 0
+ 32730p 0 32770p {vdd} 33730p {vdd} 33770p 0 36730p 0 36770p {vdd}
+ 37730p {vdd} 37770p 0 38730p 0 38770p {vdd} 40730p {vdd} 40770p 0
+ 42730p 0 42770p {vdd} 45730p {vdd} 45770p 0 46730p 0 46770p {vdd}
+ 47730p {vdd} 47770p 0 48730p 0 48770p {vdd} 49730p {vdd} 49770p 0
+ 51730p 0 51770p {vdd} 56730p {vdd} 56770p 0 57730p 0 57770p {vdd}
+ 58730p {vdd} 58770p 0 62730p 0 62770p {vdd} 65730p {vdd} 65770p 0
+ 68730p 0 68770p {vdd} 69730p {vdd} 69770p 0 71730p 0 71770p {vdd}
+ 72730p {vdd} 72770p 0 74730p 0 74770p {vdd} 76730p {vdd} 76770p 0
+ 77730p 0 77770p {vdd} 79730p {vdd} 79770p 0 80730p 0 80770p {vdd}
+ 81730p {vdd} 81770p 0 82730p 0 82770p {vdd} 84730p {vdd} 84770p 0
+ 85730p 0 85770p {vdd} 89730p {vdd} 89770p 0 90730p 0 90770p {vdd}
+ 92730p {vdd} 92770p 0 95730p 0 95770p {vdd} 97730p {vdd} 97770p 0
+ 98730p 0 98770p {vdd} 99730p {vdd} 99770p 0
+ )
ve1 e1_src 0 pwl(
+ 0 0 980p 0 1020p {vdd} 1980p {vdd} 2020p 0 4980p 0 5020p {vdd}
+ 5980p {vdd} 6020p 0 6980p 0 7020p {vdd} 8980p {vdd} 9020p 0 10980p 0
+ 11020p {vdd} 13980p {vdd} 14020p 0 14980p 0 15020p {vdd} 15980p {vdd}
+ 16020p 0 16980p 0 17020p {vdd} 17980p {vdd} 18020p 0 19980p 0
+ 20020p {vdd} 24980p {vdd} 25020p 0 25980p 0 26020p {vdd} 26980p {vdd}
+ 27020p 0 30980p 0 31020p {vdd} 33980p {vdd} 34020p 0 36980p 0
+ 37020p {vdd} 37980p {vdd} 38020p 0 39980p 0 40020p {vdd} 40980p {vdd}
+ 41020p 0 42980p 0 43020p {vdd} 44980p {vdd} 45020p 0 45980p 0
+ 46020p {vdd} 47980p {vdd} 48020p 0 48980p 0 49020p {vdd} 49980p {vdd}
+ 50020p 0 50980p 0 51020p {vdd} 52980p {vdd} 53020p 0 53980p 0
+ 54020p {vdd} 57980p {vdd} 58020p 0 58980p 0 59020p {vdd} 60980p {vdd}
+ 61020p 0 63980p 0 64020p {vdd} 65980p {vdd} 66020p 0 66980p 0
+ 67020p {vdd} 67980p {vdd} 68020p 0 69980p 0 70020p {vdd} 70980p {vdd}
+ 71020p 0 71980p 0 72020p {vdd} 74980p {vdd} 75020p 0 75980p 0
+ 76020p {vdd} 78980p {vdd} 79020p 0 80980p 0 81020p {vdd} 82980p {vdd}
+ 83020p 0 84980p 0 85020p {vdd} 85980p {vdd} 86020p 0 86980p 0
+ 87020p {vdd} 87980p {vdd} 88020p 0 88980p 0 89020p {vdd} 89980p {vdd}
+ 90020p 0 90980p 0 91020p {vdd} 97980p {vdd} 98020p 0
+ )

xd0_a   d0_src   0 0 vdrive vdrive d0_mid   sky130_fd_sc_hd__inv_2
xd0_b   d0_mid   0 0 vdrive vdrive d0       sky130_fd_sc_hd__inv_2
xe0_a   e0_src   0 0 vdrive vdrive e0_mid   sky130_fd_sc_hd__inv_2
xe0_b   e0_mid   0 0 vdrive vdrive e0       sky130_fd_sc_hd__inv_2
xd1_a   d1_src   0 0 vdrive vdrive d1_mid   sky130_fd_sc_hd__inv_2
xd1_b   d1_mid   0 0 vdrive vdrive d1       sky130_fd_sc_hd__inv_2
xe1_a   e1_src   0 0 vdrive vdrive e1_mid   sky130_fd_sc_hd__inv_2
xe1_b   e1_mid   0 0 vdrive vdrive e1       sky130_fd_sc_hd__inv_2

* ------------------------------------------------------------------------------
* Device under test and logic load
* ------------------------------------------------------------------------------

xdut d0 d1 e0 e1 cki rst
+ data0 data1 data2 data3 data4 data5 data6 data7
+ edge0 edge1 edge2 edge3 edge4 edge5 edge6 edge7
+ clk_250 vdd 0 demux

cdata0  data0    0  10f
cdata1  data1    0  10f
cdata2  data2    0  10f
cdata3  data3    0  10f
cdata4  data4    0  10f
cdata5  data5    0  10f
cdata6  data6    0  10f
cdata7  data7    0  10f
cedge0  edge0    0  10f
cedge1  edge1    0  10f
cedge2  edge2    0  10f
cedge3  edge3    0  10f
cedge4  edge4    0  10f
cedge5  edge5    0  10f
cedge6  edge6    0  10f
cedge7  edge7    0  10f
cclk    clk_250  0  10f

* ------------------------------------------------------------------------------
* Run and checks
* ------------------------------------------------------------------------------

.control
set num_threads=1

* Latch and flop inputs with the edge that closes them, staircase first
set inputs = ( d0 xdut.d0_high e0 d1
+ xdut.d0_retimed xdut.d0_retimed xdut.xdemux_d0.odd_capture xdut.xdemux_d0.odd xdut.xdemux_d0.even
+ xdut.xdemux_d0.q0_capture xdut.xdemux_d0.q1_capture xdut.xdemux_d0.odd xdut.xdemux_d0.even
+ xdut.e0_retimed xdut.e0_retimed xdut.xdemux_e0.odd_capture xdut.xdemux_e0.odd xdut.xdemux_e0.even
+ xdut.xdemux_e0.q0_capture xdut.xdemux_e0.q1_capture xdut.xdemux_e0.odd xdut.xdemux_e0.even
+ xdut.d1_retimed xdut.d1_retimed xdut.xdemux_d1.odd_capture xdut.xdemux_d1.odd xdut.xdemux_d1.even
+ xdut.xdemux_d1.q0_capture xdut.xdemux_d1.q1_capture xdut.xdemux_d1.odd xdut.xdemux_d1.even
+ e1 e1 xdut.xdemux_e1.odd_capture xdut.xdemux_e1.odd xdut.xdemux_e1.even
+ xdut.xdemux_e1.q0_capture xdut.xdemux_e1.q1_capture xdut.xdemux_e1.odd xdut.xdemux_e1.even )
set enables = ( xdut.ck_p xdut.ck_n xdut.ck_p xdut.ck_p
+ xdut.div2 xdut.xdemux_d0.div2_n xdut.div2 xdut.xdemux_d0.div4_n xdut.xdemux_d0.div4_n
+ xdut.div4 xdut.div4 xdut.div4 xdut.div4
+ xdut.div2 xdut.xdemux_e0.div2_n xdut.div2 xdut.xdemux_e0.div4_n xdut.xdemux_e0.div4_n
+ xdut.div4 xdut.div4 xdut.div4 xdut.div4
+ xdut.div2 xdut.xdemux_d1.div2_n xdut.div2 xdut.xdemux_d1.div4_n xdut.xdemux_d1.div4_n
+ xdut.div4 xdut.div4 xdut.div4 xdut.div4
+ xdut.div2 xdut.xdemux_e1.div2_n xdut.div2 xdut.xdemux_e1.div4_n xdut.xdemux_e1.div4_n
+ xdut.div4 xdut.div4 xdut.div4 xdut.div4 )
set closing = ( fall fall rise rise
+ rise rise rise rise rise
+ rise rise rise rise
+ rise rise rise rise rise
+ rise rise rise rise
+ rise rise rise rise rise
+ rise rise rise rise
+ rise rise rise rise rise
+ rise rise rise rise )

* Checks that can hang on the falling edge of cki: 1 where the closing edge
* follows it (the first D0 latch), 2 to 4 where the staircase latch that
* drives the input opens on it, with that latch's input and opening edge.
set roles = ( 1 0 0 0
+ 2 2 0 0 0
+ 0 0 0 0
+ 3 3 0 0 0
+ 0 0 0 0
+ 4 4 0 0 0
+ 0 0 0 0
+ 0 0 0 0 0
+ 0 0 0 0 )
set sources  = ( none xdut.d0_high e0        d1 )
set openers  = ( none xdut.ck_n    xdut.ck_p xdut.ck_p )
set openings = ( none rise         fall      fall )

save v(vdd) vdd#branch v(cki) v(rst) v(clk_250) v(xdut.ck_p) v(xdut.ck_n)
save v(xdut.div2) v(xdut.div4)
save v(pii_p) v(pii_n) v(conv_d0) v(ck_d0) v(ck_to_q)
foreach net $enables
  save v($net)
end
save v(data0) v(data1) v(data2) v(data3) v(data4) v(data5) v(data6) v(data7)
save v(edge0) v(edge1) v(edge2) v(edge3) v(edge4) v(edge5) v(edge6) v(edge7)
foreach net $inputs
  save v($net)
end

* ------------------------------------------------------------------------------
* Clock placement
* ------------------------------------------------------------------------------

* A first 10 ns run with the crossing on whole nanoseconds gives the delay
* from the crossing to ck_d0 and cki once the converter's bias has settled.
* The crossing is then moved so that D0 changes one clock-to-output after
* ck_d0, and reset is moved half a period before a rising edge of cki.
tran 2p 10n 0 10p

let vh       = 0.5 * vecmax(v(vdd))
let pii_diff = v(pii_p) - v(pii_n)
meas tran t_cross   when pii_diff=0 rise=1 td=8.5n > /dev/null
meas tran t_ck_d0   when v(ck_d0)=vh rise=1 td=$&t_cross > /dev/null
meas tran t_cki     when v(cki)=vh rise=1 td=$&t_cross > /dev/null
meas tran t_d0      when v(d0)=vh cross=1 > /dev/null
let ck_to_q    = v(ck_to_q)[0] * 1e-12
let lead       = t_d0 - ck_to_q - (t_ck_d0 - t_cross)
let shift_ns   = lead * 1e9 - floor(lead * 1e9)
let edge_ns    = shift_ns + (t_cki - t_cross) * 1e9 + 0.5
let release_ns = 6 + edge_ns - floor(edge_ns)
alter vshift dc = $&shift_ns
alter vrelease dc = $&release_ns

tran 2p 100n 0 10p

let vh      = 0.5 * vecmax(v(vdd))
let points  = length(time)
let t_end   = time[points - 1]

meas tran t_release   when v(rst)=vh fall=1 > /dev/null
meas tran t_first_d0  when v(d0)=vh cross=1 > /dev/null
let t_start = t_release + 10e-9
let t_stop  = t_end - 4e-9

* ------------------------------------------------------------------------------
* Reference PRBS7
* ------------------------------------------------------------------------------

let prbs = vector(127) * 0
let reg  = vector(7) * 0 + 1
let n = 0
while n < 127
  let prbs[n]  = reg[6]
  let feedback = reg[6] + reg[5] - 2 * reg[6] * reg[5]
  let reg[6] = reg[5]
  let reg[5] = reg[4]
  let reg[4] = reg[3]
  let reg[3] = reg[2]
  let reg[2] = reg[1]
  let reg[1] = reg[0]
  let reg[0] = feedback
  let n = n + 1
end

* ------------------------------------------------------------------------------
* Words at clk_250
* ------------------------------------------------------------------------------

* Each word is read at a rising edge of clk_250 in serial order. The first
* word that starts 8 ns after reset sets the alignment and is not counted.
let high  = v(clk_250) gt vh
let steps = high[1,points-1] - high[0,points-2]
let edges = floor(mean(steps gt 0) * (points - 1) + 0.5)

let word          = vector(16) * 0
let offset        = -1
let word_index    = 0
let words_checked = 0
let errors        = 0
let t_align       = 0
let k = 1
while k < edges
  meas tran t_edge when v(clk_250)=vh rise=$&k > /dev/null
  if t_edge gt t_release + 8e-9
    let i = 0
    foreach out data0 edge0 data1 edge1 data2 edge2 data3 edge3 data4 edge4 data5 edge5 data6 edge6 data7 edge7
      meas tran level find v($out) at=$&t_edge > /dev/null
      let word[i] = level gt vh
      let i = i + 1
    end

    if offset lt 0
      let o = 0
      while o < 127
        if offset lt 0
          let miss = 0
          let i = 0
          while i < 16
            let index = o + i - 127 * floor((o + i) / 127)
            let miss  = miss + abs(word[i] - prbs[index])
            let i = i + 1
          end
          if miss eq 0
            let offset = o
          end
        end
        let o = o + 1
      end
      let t_align = t_edge
      if offset lt 0
        echo "no alignment found in the first word"
        let offset = 0
      end
    else
      let word_index = word_index + 1
      let i = 0
      while i < 16
        let index  = offset + 16 * word_index + i
        let index  = index - 127 * floor(index / 127)
        let errors = errors + abs(word[i] - prbs[index])
        let i = i + 1
      end
      let words_checked = words_checked + 1
    end
  end
  let k = k + 1
end

* D0 sample j is serial bit 4j, and 32 is the inverse of 4 modulo 127.
let sample  = 32 * offset - 127 * floor(32 * offset / 127)

* ------------------------------------------------------------------------------
* Latch setup and hold
* ------------------------------------------------------------------------------

* Every input change in the window is placed against the enable's closing
* edges, found as the first closing edge and the enable's period. The period
* is taken over about 60 ns, because a crossing read over one period is off
* by a picosecond or two and that error grows with every period counted.
let worst_setup = 1
let worst_hold  = 1
let setup_time  = 0
let hold_time   = 0
let fall_short  = 1
let fall_long   = 1
let entry = 1
while entry le $#inputs
  set input     = $inputs[$&entry]
  set enable    = $enables[$&entry]
  set direction = $closing[$&entry]
  meas tran t_close1 when v($enable)=vh $direction=1 td=$&t_start > /dev/null
  meas tran t_close2 when v($enable)=vh $direction=2 td=$&t_start > /dev/null
  let periods = floor(60e-9 / (t_close2 - t_close1))
  let last    = periods + 1
  meas tran t_close_last when v($enable)=vh $direction=$&last td=$&t_start > /dev/null
  let period = (t_close_last - t_close1) / periods
  let latch_setup = 1
  let latch_hold  = 1

  let high    = v($input) gt vh
  let steps   = high[1,points-1] - high[0,points-2]
  let changes = floor(mean(abs(steps)) * (points - 1) + 0.5)
  let c = 1
  while c < changes
    meas tran t_change when v($input)=vh cross=$&c > /dev/null
    if t_change gt t_start
      if t_change lt t_stop
        let x     = t_change - t_close1
        let phase = x - period * floor(x / period)
        if period - phase lt latch_setup
          let latch_setup = period - phase
        end
        if phase lt latch_hold
          let latch_hold = phase
        end
        if period - phase lt worst_setup
          let worst_setup = period - phase
          let setup_time  = t_change
          set setup_at = $input
        end
        if phase lt worst_hold
          let worst_hold = phase
          let hold_time  = t_change
          set hold_at = $input
        end
      end
    end
    let c = c + 1
  end
  let latch_setup_ps = latch_setup * 1e12
  let latch_hold_ps  = latch_hold * 1e12
  echo "latch $input on $enable $direction: setup $&latch_setup_ps ps, hold $&latch_hold_ps ps"

  * Margins that a shorter or a longer high time of cki would take from.
  * A staircase latch whose input changes only while it is open passes the
  * data on and not its opening edge, which may then come later by the least
  * time from opening to input change before it moves the retimed stream.
  let role = $roles[$&entry]
  if role eq 1
    let shortened  = latch_setup
    let lengthened = latch_hold
  end
  if role gt 1
    set source  = $sources[$&role]
    set opener  = $openers[$&role]
    set opening = $openings[$&role]
    meas tran t_open1 when v($opener)=vh $opening=1 td=$&t_start > /dev/null
    let slack   = 1
    let high    = v($source) gt vh
    let steps   = high[1,points-1] - high[0,points-2]
    let changes = floor(mean(abs(steps)) * (points - 1) + 0.5)
    let c = 1
    while c < changes
      meas tran t_change when v($source)=vh cross=$&c > /dev/null
      if t_change gt t_start
        if t_change lt t_stop
          let x     = t_change - t_open1
          let phase = x - 1e-9 * floor(x / 1e-9)
          if phase gt 0.5e-9
            let phase = 0
          end
          if phase lt slack
            let slack = phase
          end
        end
      end
      let c = c + 1
    end
    if slack gt 0
      let shortened  = 1
      let lengthened = latch_setup + slack
    else
      let shortened  = latch_hold
      let lengthened = latch_setup
    end
    let slack_ps = slack * 1e12
    echo "  $source after $opener $opening: $&slack_ps ps"
  end
  if role gt 0
    if shortened lt fall_short
      let fall_short = shortened
    end
    if lengthened lt fall_long
      let fall_long = lengthened
    end
  end
  let entry = entry + 1
end

* ------------------------------------------------------------------------------
* Output words against clk_250
* ------------------------------------------------------------------------------

meas tran t_word1 when v(clk_250)=vh rise=1 td=$&t_start > /dev/null
let word_setup = 1
let word_hold  = 1
foreach out data0 data1 data2 data3 data4 data5 data6 data7 edge0 edge1 edge2 edge3 edge4 edge5 edge6 edge7
  let high    = v($out) gt vh
  let steps   = high[1,points-1] - high[0,points-2]
  let changes = floor(mean(abs(steps)) * (points - 1) + 0.5)
  let c = 1
  while c < changes
    meas tran t_change when v($out)=vh cross=$&c > /dev/null
    if t_change gt t_start
      if t_change lt t_stop
        let x     = t_change - t_word1
        let phase = x - 4e-9 * floor(x / 4e-9)
        if 4e-9 - phase lt word_setup
          let word_setup = 4e-9 - phase
        end
        if phase lt word_hold
          let word_hold = phase
        end
      end
    end
    let c = c + 1
  end
end

* ------------------------------------------------------------------------------
* Slicer timing at the ports
* ------------------------------------------------------------------------------

meas tran t_cki when v(cki)=vh rise=1 td=$&t_start > /dev/null
meas tran t_ck_d0 when v(ck_d0)=vh rise=1 td=$&t_start > /dev/null
let d0_delay  = 1
let d0_ck_pin = 1
let high    = v(d0) gt vh
let steps   = high[1,points-1] - high[0,points-2]
let changes = floor(mean(abs(steps)) * (points - 1) + 0.5)
let c = 1
while c < changes
  meas tran t_change when v(d0)=vh cross=$&c > /dev/null
  if t_change gt t_start
    let x     = t_change - t_cki
    let phase = x - 1e-9 * floor(x / 1e-9)
    if phase lt d0_delay
      let d0_delay = phase
    end
    let x     = t_change - t_ck_d0
    let phase = x - 1e-9 * floor(x / 1e-9)
    if phase lt d0_ck_pin
      let d0_ck_pin = phase
    end
  end
  let c = c + 1
end

* D0 sample j leaves its slicer one D0 delay before its first change.
let latency = t_align - (t_first_d0 - d0_delay + sample * 1e-9)

* ------------------------------------------------------------------------------
* Converter clock
* ------------------------------------------------------------------------------

let pii_diff = v(pii_p) - v(pii_n)
meas tran t_cross when pii_diff=0 rise=1 td=$&t_start > /dev/null
meas tran t_cki_rise when v(cki)=vh rise=1 td=$&t_cross > /dev/null
let cki_delay = t_cki_rise - t_cross

* high time over 40 periods of the 1 ns bench clock
let cycles   = 40
let cki_high = 0
let conv_high = 0
let k = 1
while k le cycles
  meas tran t_rise when v(cki)=vh rise=$&k td=$&t_start > /dev/null
  meas tran t_fall when v(cki)=vh fall=1 td=$&t_rise > /dev/null
  let cki_high = cki_high + (t_fall - t_rise) / cycles
  meas tran t_rise when v(conv_d0)=vh rise=$&k td=$&t_start > /dev/null
  meas tran t_fall when v(conv_d0)=vh fall=1 td=$&t_rise > /dev/null
  let conv_high = conv_high + (t_fall - t_rise) / cycles
  let k = k + 1
end
let cki_duty  = cki_high - 0.5e-9
let conv_duty = conv_high - 0.5e-9

* Duty error that cki may carry before a margin hanging on its falling edge
* drops below the 150 ps that every latch must keep. The retimed streams'
* margins move with the edge only while the data settles before the latch
* opens, so the bounds are safe where it does not.
let margin_rule = 150e-12
let duty_low    = cki_duty - (fall_short - margin_rule)
let duty_high   = cki_duty + (fall_long - margin_rule)

meas tran idd avg vdd#branch from=$&t_start to=$&t_stop > /dev/null

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

let demux_errors    = errors
let setup_margin_ps = worst_setup * 1e12
let hold_margin_ps  = worst_hold * 1e12
let idd_ma          = -idd * 1e3
let latency_ns      = latency * 1e9
let word_setup_ps   = word_setup * 1e12
let word_hold_ps    = word_hold * 1e12
let setup_ns = setup_time * 1e9
let hold_ns  = hold_time * 1e9
let d0_delay_ps = d0_delay * 1e12
let d0_ck_pin_ps = d0_ck_pin * 1e12
let latch_margin_ps      = worst_setup * 1e12
if worst_hold lt worst_setup
  let latch_margin_ps = worst_hold * 1e12
end
let cki_delay_ps         = cki_delay * 1e12
let cki_duty_error_ps    = cki_duty * 1e12
let conv_duty_error_ps   = conv_duty * 1e12
let fall_margin_short_ps = fall_short * 1e12
let fall_margin_long_ps  = fall_long * 1e12
let duty_budget_low_ps   = duty_low * 1e12
let duty_budget_high_ps  = duty_high * 1e12
echo "worst setup at $setup_at ($&setup_ns ns), worst hold at $hold_at ($&hold_ns ns)"
echo "demux_errors = $&demux_errors"
echo "words_checked = $&words_checked"
echo "setup_margin_ps = $&setup_margin_ps"
echo "hold_margin_ps = $&hold_margin_ps"
echo "idd_ma = $&idd_ma"
echo "latency_ns = $&latency_ns"
echo "word_setup_ps = $&word_setup_ps"
echo "word_hold_ps = $&word_hold_ps"
echo "d0_delay_ps = $&d0_delay_ps"
echo "d0_ck_pin_ps = $&d0_ck_pin_ps"
echo "latch_margin_ps = $&latch_margin_ps"
echo "cki_delay_ps = $&cki_delay_ps"
echo "cki_duty_error_ps = $&cki_duty_error_ps"
echo "conv_duty_error_ps = $&conv_duty_error_ps"
echo "fall_margin_short_ps = $&fall_margin_short_ps"
echo "fall_margin_long_ps = $&fall_margin_long_ps"
echo "duty_budget_low_ps = $&duty_budget_low_ps"
echo "duty_budget_high_ps = $&duty_budget_high_ps"
.endc

.end
