* third-order loop filter, doc/notes/pump.md
.subckt loop_filter CPOUT VTUNE VSS
* R2 18k, C2 60p, C1 3p, R3 5k, C3 1.5p
xrc CPOUT VTUNE VSS loop_filter_rc
.ends loop_filter
