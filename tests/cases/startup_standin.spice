* stand-in LNA for the startup bench tests, not a design: every branch that the bench reads, under the block
* instances of the LNA's netlist, with Q2's base behind 100 kohm and about 6 nF, so Q2 cannot reach its operating
* point within the bench's 20 us, a PMOS diode that feeds the reference branch from its gate line, and a PMOS
* whose drain and gate sit on VSS, so it sees the whole supply

.subckt standin_pair C B E VSS
XQ0 C B E VSS npn13G2 Nx=1 le=0.9u we=0.07u
.ends standin_pair

.subckt standin_bias CA VDD VSS
XMPD pg pg VDD VDD sg13_lv_pmos w=4u l=1u ng=1
XRA pg CA VSS rppd w=1u l=40u b=0
XQA CA CA VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u
XMP VSS VSS VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1
.ends standin_bias

.subckt standin_stage CA VDD VSS
XQ1 VDD CA E1 VSS standin_pair
XRE1 E1 VSS VSS rppd w=1u l=20u b=0
.ends standin_stage

.subckt standin_follower CA VDD VSS
XRB VDD B2 VSS rppd w=1u l=400u b=0
XCB B2 VSS cap_cmim w=2000u l=2000u
XQ2 VDD B2 E2 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XRE2 E2 VSS VSS rppd w=1u l=20u b=0
XSINK VDD CA VSS VSS standin_pair
.ends standin_follower

.subckt lna RFIN RFOUT VDD VSS
XBIAS CA VDD VSS standin_bias
XSTAGE CA VDD VSS standin_stage
XFOLLOWER CA VDD VSS standin_follower
XRO RFIN RFOUT VSS rppd w=1u l=20u b=0
.ends lna
