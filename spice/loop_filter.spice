* loop_filter: passive third-order loop filter between the charge pump and the VCO.
*   CPOUT -- C1 -- VSS ; CPOUT -- R2 -- C2 -- VSS ; CPOUT -- R3 -- VTUNE -- C3 -- VSS
* Values from the architecture (docs: architecture, F5) at Icp 100 uA, Kvco,I 60 MHz/V, N 24.4:
*   R2 18 kohm, C2 60 pF, C1 3 pF, R3 5 kohm, C3 1.5 pF; model/filter_design.py gives the loop figures.
* Leaf loop_filter_rc (xschem/loop_filter/loop_filter_rc.sch):
*   C1 cap_mim_m3_1 27.3x27.3 um x2 (3.0 pF at tt): C2/C1 = 20 keeps the third pole clear of the crossover
*   C2 cap_mim_m3_1 29x29 um x35 (59.5 pF at tt, 1.70 pF a unit): integrating capacitor, zero with R2
*   C3 cap_mim_m3_1 27.3x27.3 um x1 (1.5 pF): third pole with R3; the varactor load adds to it
*   R2 res_high_po_0p35 L=17.12 um (18 kohm: 963 ohm ends + 995 ohm/um at tt): sets the zero and the damping
*   R3 res_high_po_0p35 L=4.058 um (5 kohm): third pole, about 21 MHz with C3
* Area: 38 MIM units of 27..29 um squares, about 0.032 mm2 of metal-3 MIM.
.subckt loop_filter CPOUT VTUNE VSS
xrc CPOUT VTUNE VSS loop_filter_rc
.ends loop_filter
