* Behavioural stand-in for SYNCGEN_X1 in the syncgen_leaf tests: SYNCA is low from a rising CLK until an RC-delayed
* copy of CLK rises, and SYNCB follows SYNCA through a second RC delay
.subckt SYNCGEN_X1 CLK SYNCA SYNCB VDD VSS
cin CLK VSS 2f
bcopy copy VSS v=v(CLK,VSS)
rlate copy late 1k
clate late VSS 300f
bpulse pulse VSS v=v(VDD,VSS)*(1-1/(1+exp(-(v(CLK,VSS)-0.5*v(VDD,VSS))/0.01))/(1+exp((v(late,VSS)-0.5*v(VDD,VSS))/0.01)))
rpulse pulse SYNCA 500
bfollow follow VSS v=v(SYNCA,VSS)
rfollow follow slow 1k
cfollow slow VSS 200f
bdrive drive VSS v=v(VDD,VSS)/(1+exp(-(v(slow,VSS)-0.5*v(VDD,VSS))/0.01))
rdrive drive SYNCB 500
.ends SYNCGEN_X1
