* SYNCGEN_X1 pulse spacing at the far pin of eight loads, from an ideal clock and from a clock leaf
* Each output drives eight XSEUFF2_X1 inputs at the far end of 300 um of Metal2. XSEUFF2_X1 is not drawn yet,
* so an input is taken as BSFF_X1's SCA pin (4.04 fF at typ in the committed Liberty), which strobes the same
* kind of LA latch. The wire has the ORFS platform's Metal2 values (2.535 ohm and 0.169 fF per um) in four sections.
* The first generator takes CLK from a ramp. The second sits on a clock leaf as clock tree synthesis builds it:
* sg13g2_buf_4 drives its CLK and the CLK pins of eight BSFF_X1, which stand in for the flops that it serves.
* Every figure is printed for the ramp first and then for the leaf.
.param inputs={8*4.04f} rsection={2.535*75} csection={0.169f*75}
.param period=3n edge=150p

vdd vdd 0 {vdd}
vss vss 0 0
vclk clk 0 pulse(0 {vdd} 1n {edge} {edge} {period/2-edge} {period})
xgen clk synca syncb vdd vss SYNCGEN_X1

* clock leaf, on supplies of its own
vleafgen leafgen 0 {vdd}
vtree tree 0 {vdd}
vroot root 0 pulse(0 {vdd} 1n {edge} {edge} {period/2-edge} {period})
xbuffer leaf root tree vss sg13g2_buf_4
xleaf leaf leafa leafb leafgen vss SYNCGEN_X1
xflop0 vss vss leaf vss vss vss vss q0 so0 tree vss BSFF_X1
xflop1 vss vss leaf vss vss vss vss q1 so1 tree vss BSFF_X1
xflop2 vss vss leaf vss vss vss vss q2 so2 tree vss BSFF_X1
xflop3 vss vss leaf vss vss vss vss q3 so3 tree vss BSFF_X1
xflop4 vss vss leaf vss vss vss vss q4 so4 tree vss BSFF_X1
xflop5 vss vss leaf vss vss vss vss q5 so5 tree vss BSFF_X1
xflop6 vss vss leaf vss vss vss vss q6 so6 tree vss BSFF_X1
xflop7 vss vss leaf vss vss vss vss q7 so7 tree vss BSFF_X1

.subckt wire near far
c0 near 0 {csection/2}
r1 near n1 {rsection}
c1 n1 0 {csection}
r2 n1 n2 {rsection}
c2 n2 0 {csection}
r3 n2 n3 {rsection}
c3 n3 0 {csection}
r4 n3 far {rsection}
c4 far 0 {csection/2 + inputs}
.ends
xwirea synca synca_far wire
xwireb syncb syncb_far wire
xleafwirea leafa leafa_far wire
xleafwireb leafb leafb_far wire

.control
tran 2p 7n 0 10p
let supply = v(vdd)
let half = 0.5*supply[0]
let low = 0.2*supply[0]
let high = 0.8*supply[0]

* T0, T1 and T2 of the second cycle, in ps
meas tran t0 when v(clk)=$&half rise=2
meas tran t1 when v(synca_far)=$&half rise=2
meas tran t2 when v(syncb_far)=$&half rise=2
meas tran leaf_t0 when v(leaf)=$&half rise=2
meas tran leaf_t1 when v(leafa_far)=$&half rise=2
meas tran leaf_t2 when v(leafb_far)=$&half rise=2
let first = (t1 - t0)*1e12
let second = (t2 - t1)*1e12
let leaf_first = (leaf_t1 - leaf_t0)*1e12
let leaf_second = (leaf_t2 - leaf_t1)*1e12
echo "t1_t0 = $&first"
echo "t1_t0 = $&leaf_first"
echo "t2_t1 = $&second"
echo "t2_t1 = $&leaf_second"
echo "interval = $&first"
echo "interval = $&second"
echo "interval = $&leaf_first"
echo "interval = $&leaf_second"

* lowest level during the pulse, as a share of VDD
meas tran bottom_a min v(synca_far) from=4n to=7n
meas tran bottom_b min v(syncb_far) from=4n to=7n
meas tran leaf_bottom_a min v(leafa_far) from=4n to=7n
meas tran leaf_bottom_b min v(leafb_far) from=4n to=7n
let share_a = bottom_a/supply[0]
let share_b = bottom_b/supply[0]
let leaf_share_a = leaf_bottom_a/supply[0]
let leaf_share_b = leaf_bottom_b/supply[0]
echo "low = $&share_a"
echo "low = $&share_b"
echo "low = $&leaf_share_a"
echo "low = $&leaf_share_b"

* 20-80% edges of both outputs
meas tran a_fall_start when v(synca_far)=$&high fall=2
meas tran a_fall_end when v(synca_far)=$&low fall=2
meas tran a_rise_start when v(synca_far)=$&low rise=2
meas tran a_rise_end when v(synca_far)=$&high rise=2
meas tran b_fall_start when v(syncb_far)=$&high fall=2
meas tran b_fall_end when v(syncb_far)=$&low fall=2
meas tran b_rise_start when v(syncb_far)=$&low rise=2
meas tran b_rise_end when v(syncb_far)=$&high rise=2
meas tran leaf_a_fall_start when v(leafa_far)=$&high fall=2
meas tran leaf_a_fall_end when v(leafa_far)=$&low fall=2
meas tran leaf_a_rise_start when v(leafa_far)=$&low rise=2
meas tran leaf_a_rise_end when v(leafa_far)=$&high rise=2
meas tran leaf_b_fall_start when v(leafb_far)=$&high fall=2
meas tran leaf_b_fall_end when v(leafb_far)=$&low fall=2
meas tran leaf_b_rise_start when v(leafb_far)=$&low rise=2
meas tran leaf_b_rise_end when v(leafb_far)=$&high rise=2
let a_fall = (a_fall_end - a_fall_start)*1e12
let a_rise = (a_rise_end - a_rise_start)*1e12
let b_fall = (b_fall_end - b_fall_start)*1e12
let b_rise = (b_rise_end - b_rise_start)*1e12
let leaf_a_fall = (leaf_a_fall_end - leaf_a_fall_start)*1e12
let leaf_a_rise = (leaf_a_rise_end - leaf_a_rise_start)*1e12
let leaf_b_fall = (leaf_b_fall_end - leaf_b_fall_start)*1e12
let leaf_b_rise = (leaf_b_rise_end - leaf_b_rise_start)*1e12
echo "edge = $&a_fall"
echo "edge = $&a_rise"
echo "edge = $&b_fall"
echo "edge = $&b_rise"
echo "edge = $&leaf_a_fall"
echo "edge = $&leaf_a_rise"
echo "edge = $&leaf_b_fall"
echo "edge = $&leaf_b_rise"

* energy that the generator's supply delivers over the second cycle, the loads' charge included, in fJ
meas tran charge integ i(vdd) from=4n to=7n
meas tran leaf_charge integ i(vleafgen) from=4n to=7n
let energy = -charge*supply[0]*1e15
let leaf_energy = -leaf_charge*supply[0]*1e15
echo "energy = $&energy"
echo "energy = $&leaf_energy"
.endc
.end
