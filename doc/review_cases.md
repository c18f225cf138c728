Second review of the plan (four cases), judged by reading the plan only. None of the cells concerned is built, so none was simulated.

1. XSEUFF2_X1 scan shift through the voter: holds. The plan gives PH1 a hold loop through maj(PH1, LA, LB) and says only "scan as in BSFF_X1", so after a shift LA = LB = the new bit outvotes PH1 and Q changes without UPDATE. Design review R2-1, pending row iffy-chain:rule:xseuff2_scan_bypass.
2. XSEUFF1_X1 half-period hold by padding: holds. The padding must land between T/2 at fast and T at slow, under 2:1, while the kit's own Liberty spreads sg13g2_dlygate4sd3_1 from 0.24 ns (fast) to 0.54 ns (slow), and padding for one period fails at a slower clock with the miss hidden from Q by the keeper and PH1. Design review R2-2, pending row iffy-chain:rule:xseuff1_chain_latch.
3. XSEUFF2_X1 hold from Q push-out: holds. The plan bisects every constraint on a 10% clock-to-Q push-out, and a change after T1 corrupts only LB, which the voter hides from Q, so the bisection stops near T1 and not at T2 plus LB's hold as the timing model intends. Design review R2-3, pending row iffy-chain:rule:xseuff2_hold_on_lb.
4. Clock skew between SYNCGEN_X1 and its flops: holds. The fixture and the SYNCGEN bench share one CLK node, the routed block does not, and the Liberty refers every constraint to the flop's own CLK, so skew or a buffer on SYNCA or SYNCB moves T1 and T2 without any row or STA noticing. Design review R2-4, pending row iffy-chain:rule:syncgen_clock_leaf.
