* The macro: input gates, slice and calibration controller
.subckt piatrim VDD VSS INP INN VCM CLK MODE RST_N CAL OUTP OUTN VALID READY
+ TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
xinput VDD VSS INP INN VCM GP GN SHORT SHORTB input_short
xslice VDD VSS GP GN CLK EN LP CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 HALF
+ SELP SELN GNDP GNDN CLK_ON GCLK OUTP OUTN VALID SLOW piatrim_slice
xcontrol VDD VSS GCLK RST_N CAL MODE OUTP VALID SLOW CLK_ON EN SHORT SHORTB LP
+ CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 HALF SELP SELN GNDP GNDN READY
+ TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 cal_ctrl_cosim
.ends piatrim
