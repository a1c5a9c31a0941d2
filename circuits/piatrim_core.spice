* Drawn core: comparator, body switches and hold capacitors
.subckt piatrim_core VDD VSS GP GN CLKC CLKCB LP VTRIM SELP SELN GNDP GNDN OP ON
xcomparator VDD VSS GP GN BP BN CLKC CLKCB LP OP ON comparator
xselect VDD VSS VTRIM BP BN SELP SELN GNDP GNDN side_select

* ESTIMATED WIRE LOADS
* body straps run from the p-well ties to the hold capacitors beside the pair
cwire_bp BP VSS 4f
cwire_bn BN VSS 4f
.ends piatrim_core
