* Drawn core: comparator, body switches and hold capacitors
.subckt piatrim_core VDD VSS GP GN CLKC CLKCB LP VTRIM SELP SELN GNDP GNDN OP ON
xcomparator VDD VSS GP GN BP BN CLKC CLKCB LP OP ON comparator
xselect VDD VSS VTRIM BP BN SELP SELN GNDP GNDN side_select

* WELL JUNCTIONS
* Magic extracts no well diode, so they stay at this level above the drawn cells
xwell_p BP VDD pwell_junction area=36 perim=24 $ p-well of the GP side, 6 x 6 um
xwell_n BN VDD pwell_junction area=36 perim=24 $ p-well of the GN side, 6 x 6 um
xdeep_nwell VSS VDD sky130_fd_pr__model__parasitic__diode_ps2dn area=240 perim=64 $ one deep n-well under both wells

* ESTIMATED WIRE LOADS
* body straps run from the p-well ties to the hold capacitors beside the pair
cwire_bp BP VSS 4f
cwire_bn BN VSS 4f
.ends piatrim_core
