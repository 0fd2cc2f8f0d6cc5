* pfd: tri-state phase-frequency detector of kit flip-flops with a delayed reset.
* kitcells: sky130_fd_sc_hd__dfrtp_1 sky130_fd_sc_hd__nand2_1
* Ports: REF FDIV UP UPB DN DNB REF_DLY FDIV_DLY VDD VSS
*   UP rises on a REF rising edge, DN on an FDIV rising edge; when both are high the NAND and pfd_rdly
*   clear both flip-flops, so each cycle gives UP and DN pulses of at least the reset delay (no dead zone).
*   UPB, DNB: complements with matched delay (pfd_split) for the pump's steering switches.
*   REF_DLY: REF delayed (pfd_refdly) for the lock detector's sample of UP and DN.
*   FDIV_DLY: FDIV through an identical chain, matched to REF_DLY, for the lock detector's early-divider
*   sample of DN (F16); it also loads FDIV as REF_DLY's chain loads REF, so the two inputs match.
* Sizes (reasons):
*   xfu, xfd  sky130_fd_sc_hd__dfrtp_1, D tied high: the kit's characterised flip-flop with async reset
*   xnr       sky130_fd_sc_hd__nand2_1: both flip-flops high -> reset request (active low)
*   xrd       pfd_rdly: two inverters (L=0.15 um), with the NAND, and the flip-flops' reset path set the 0.27 ns pulses
*   xsu, xsd  pfd_split: 1/0.5 um inverter then 4/2 um driver on the true path, an always-on pass gate then
*             the same driver on the complement path, so UP and UPB switch together
*   xrf       pfd_refdly: six inverters, five at L=0.75 um, for REF_DLY about 1.45 ns
*   xfdl      pfd_refdly on FDIV, the same chain as xrf: FDIV_DLY matched to REF_DLY, equal input loads
.subckt pfd REF FDIV UP UPB DN DNB REF_DLY FDIV_DLY VDD VSS
xfu REF VDD RSTB VSS VSS VDD VDD QU sky130_fd_sc_hd__dfrtp_1
xfd FDIV VDD RSTB VSS VSS VDD VDD QD sky130_fd_sc_hd__dfrtp_1
xnr QU QD VSS VSS VDD VDD NQ sky130_fd_sc_hd__nand2_1
xrd NQ RSTB VDD VSS pfd_rdly
xsu QU UP UPB VDD VSS pfd_split
xsd QD DN DNB VDD VSS pfd_split
xrf REF REF_DLY VDD VSS pfd_refdly
xfdl FDIV FDIV_DLY VDD VSS pfd_refdly
.ends pfd
