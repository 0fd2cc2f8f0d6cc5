* phase-frequency detector
* kitcells: sky130_fd_sc_hd__dfrtp_1 sky130_fd_sc_hd__nand2_1
.subckt pfd REF FDIV UP UPB DN DNB REF_DLY FDIV_DLY VDD VSS
* flip-flops
xfu REF VDD RSTB VSS VSS VDD VDD QU sky130_fd_sc_hd__dfrtp_1
xfd FDIV VDD RSTB VSS VSS VDD VDD QD sky130_fd_sc_hd__dfrtp_1
* reset request
xnr QU QD VSS VSS VDD VDD NQ sky130_fd_sc_hd__nand2_1
* 0.27 ns reset pulse, no dead zone
xrd NQ RSTB VDD VSS pfd_rdly
* matched complements
xsu QU UP UPB VDD VSS pfd_split
xsd QD DN DNB VDD VSS pfd_split
* 1.45 ns lock-detect delay
xrf REF REF_DLY VDD VSS pfd_refdly
* matched FDIV delay, equal input loads
xfdl FDIV FDIV_DLY VDD VSS pfd_refdly
.ends pfd
