* Drawn core: comparator, body switches and hold capacitors
.subckt piatrim_core VDD VSS GP GN CLKC CLKCB LP VTRIM VRETURN SELP SELN GNDP GNDN OP ON
xcomparator VDD VSS GP GN BP BN CLKC CLKCB LP OP ON comparator
xselect VDD VSS VTRIM VRETURN BP BN SELP SELN GNDP GNDN side_select

* WELL JUNCTIONS
* Magic extracts no well diode, so they stay at this level above the drawn cells
xwell_p BP VDD pwell_junction area=28.6 perim=21.52 $ p-well of the GP side, 6.0 x 4.8 um as drawn
xwell_n BN VDD pwell_junction area=28.6 perim=21.52 $ p-well of the GN side, 6.0 x 4.8 um as drawn
xdeep_nwell VSS VDD sky130_fd_pr__model__parasitic__diode_ps2dn area=104.1 perim=44.1 $ one deep n-well under both wells, 15.2 x 6.85 um

* ESTIMATED WIRE LOADS
* body straps run from the p-well ties to the hold capacitors beside the pair
cwire_bp BP VSS 4f
cwire_bn BN VSS 4f
.ends piatrim_core
