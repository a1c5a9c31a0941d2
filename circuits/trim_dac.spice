.subckt trim_dac VDD VSS CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 HALF VTRIM

* The upper segment length sets the tap ratio. 16.8 um gives VTAP = 0.135 to 0.144 VDD over the
* corners and about 11 uA at tt. With the pair's trim gain of 0.157 to 0.162 that is about 34 mV
* of range at ff, 125 C, 1.62 V and 0.72 mV steps at ss, -40 C, 1.98 V. The ratio must stay at or
* below 0.15, so that VTAP is under 0.3 V at 1.98 V and the body junctions stay off when hot.
.param upper_length = 16.8

* UPPER DIVIDER
XRU0 VDD UPPER1 VSS sky130_fd_pr__res_high_po w=0.35 l={upper_length} ; minimum width keeps the 140 kOhm short
XRU1 UPPER1 UPPER2 VSS sky130_fd_pr__res_high_po w=0.35 l={upper_length}
XRU2 UPPER2 UPPER3 VSS sky130_fd_pr__res_high_po w=0.35 l={upper_length}
XRU3 UPPER3 UPPER4 VSS sky130_fd_pr__res_high_po w=0.35 l={upper_length}
XRU4 UPPER4 UPPER5 VSS sky130_fd_pr__res_high_po w=0.35 l={upper_length}
XRU5 UPPER5 UPPER6 VSS sky130_fd_pr__res_high_po w=0.35 l={upper_length}
XRU6 UPPER6 UPPER7 VSS sky130_fd_pr__res_high_po w=0.35 l={upper_length}
XRU7 UPPER7 VTAP VSS sky130_fd_pr__res_high_po w=0.35 l={upper_length}

* STRING
* Each unit is about 360 Ohm at tt. The wide body keeps the contact head, which
* tracks the corners differently, to a third of the unit.
XRS63 VTAP TAP63 VSS sky130_fd_pr__res_high_po w=2.85 l=1.9
XRS62 TAP63 TAP62 VSS sky130_fd_pr__res_high_po w=2.85 l=1.9
XRS61 TAP62 TAP61 VSS sky130_fd_pr__res_high_po w=2.85 l=1.9
XRS60 TAP61 TAP60 VSS sky130_fd_pr__res_high_po w=2.85 l=1.9
XRS59 TAP60 TAP59 VSS sky130_fd_pr__res_high_po w=2.85 l=1.9
XRS58 TAP59 TAP58 VSS sky130_fd_pr__res_high_po w=2.85 l=1.9
XRS57 TAP58 TAP57 VSS sky130_fd_pr__res_high_po w=2.85 l=1.9
XRS56 TAP57 TAP56 VSS sky130_fd_pr__res_high_po w=2.85 l=1.9
XRS55 TAP56 TAP55 VSS sky130_fd_pr__res_high_po w=2.85 l=1.9
XRS54 TAP55 TAP54 VSS sky130_fd_pr__res_high_po w=2.85 l=1.9
XRS53 TAP54 TAP53 VSS sky130_fd_pr__res_high_po w=2.85 l=1.9
XRS52 TAP53 TAP52 VSS sky130_fd_pr__res_high_po w=2.85 l=1.9
XRS51 TAP52 TAP51 VSS sky130_fd_pr__res_high_po w=2.85 l=1.9
XRS50 TAP51 TAP50 VSS sky130_fd_pr__res_high_po w=2.85 l=1.9
XRS49 TAP50 TAP49 VSS sky130_fd_pr__res_high_po w=2.85 l=1.9
XRS48 TAP49 TAP48 VSS sky130_fd_pr__res_high_po w=2.85 l=1.9
XRS47 TAP48 TAP47 VSS sky130_fd_pr__res_high_po w=2.85 l=1.9
XRS46 TAP47 TAP46 VSS sky130_fd_pr__res_high_po w=2.85 l=1.9
XRS45 TAP46 TAP45 VSS sky130_fd_pr__res_high_po w=2.85 l=1.9
XRS44 TAP45 TAP44 VSS sky130_fd_pr__res_high_po w=2.85 l=1.9
XRS43 TAP44 TAP43 VSS sky130_fd_pr__res_high_po w=2.85 l=1.9
XRS42 TAP43 TAP42 VSS sky130_fd_pr__res_high_po w=2.85 l=1.9
XRS41 TAP42 TAP41 VSS sky130_fd_pr__res_high_po w=2.85 l=1.9
XRS40 TAP41 TAP40 VSS sky130_fd_pr__res_high_po w=2.85 l=1.9
XRS39 TAP40 TAP39 VSS sky130_fd_pr__res_high_po w=2.85 l=1.9
XRS38 TAP39 TAP38 VSS sky130_fd_pr__res_high_po w=2.85 l=1.9
XRS37 TAP38 TAP37 VSS sky130_fd_pr__res_high_po w=2.85 l=1.9
XRS36 TAP37 TAP36 VSS sky130_fd_pr__res_high_po w=2.85 l=1.9
XRS35 TAP36 TAP35 VSS sky130_fd_pr__res_high_po w=2.85 l=1.9
XRS34 TAP35 TAP34 VSS sky130_fd_pr__res_high_po w=2.85 l=1.9
XRS33 TAP34 TAP33 VSS sky130_fd_pr__res_high_po w=2.85 l=1.9
XRS32 TAP33 TAP32 VSS sky130_fd_pr__res_high_po w=2.85 l=1.9
XRS31 TAP32 TAP31 VSS sky130_fd_pr__res_high_po w=2.85 l=1.9
XRS30 TAP31 TAP30 VSS sky130_fd_pr__res_high_po w=2.85 l=1.9
XRS29 TAP30 TAP29 VSS sky130_fd_pr__res_high_po w=2.85 l=1.9
XRS28 TAP29 TAP28 VSS sky130_fd_pr__res_high_po w=2.85 l=1.9
XRS27 TAP28 TAP27 VSS sky130_fd_pr__res_high_po w=2.85 l=1.9
XRS26 TAP27 TAP26 VSS sky130_fd_pr__res_high_po w=2.85 l=1.9
XRS25 TAP26 TAP25 VSS sky130_fd_pr__res_high_po w=2.85 l=1.9
XRS24 TAP25 TAP24 VSS sky130_fd_pr__res_high_po w=2.85 l=1.9
XRS23 TAP24 TAP23 VSS sky130_fd_pr__res_high_po w=2.85 l=1.9
XRS22 TAP23 TAP22 VSS sky130_fd_pr__res_high_po w=2.85 l=1.9
XRS21 TAP22 TAP21 VSS sky130_fd_pr__res_high_po w=2.85 l=1.9
XRS20 TAP21 TAP20 VSS sky130_fd_pr__res_high_po w=2.85 l=1.9
XRS19 TAP20 TAP19 VSS sky130_fd_pr__res_high_po w=2.85 l=1.9
XRS18 TAP19 TAP18 VSS sky130_fd_pr__res_high_po w=2.85 l=1.9
XRS17 TAP18 TAP17 VSS sky130_fd_pr__res_high_po w=2.85 l=1.9
XRS16 TAP17 TAP16 VSS sky130_fd_pr__res_high_po w=2.85 l=1.9
XRS15 TAP16 TAP15 VSS sky130_fd_pr__res_high_po w=2.85 l=1.9
XRS14 TAP15 TAP14 VSS sky130_fd_pr__res_high_po w=2.85 l=1.9
XRS13 TAP14 TAP13 VSS sky130_fd_pr__res_high_po w=2.85 l=1.9
XRS12 TAP13 TAP12 VSS sky130_fd_pr__res_high_po w=2.85 l=1.9
XRS11 TAP12 TAP11 VSS sky130_fd_pr__res_high_po w=2.85 l=1.9
XRS10 TAP11 TAP10 VSS sky130_fd_pr__res_high_po w=2.85 l=1.9
XRS9 TAP10 TAP9 VSS sky130_fd_pr__res_high_po w=2.85 l=1.9
XRS8 TAP9 TAP8 VSS sky130_fd_pr__res_high_po w=2.85 l=1.9
XRS7 TAP8 TAP7 VSS sky130_fd_pr__res_high_po w=2.85 l=1.9
XRS6 TAP7 TAP6 VSS sky130_fd_pr__res_high_po w=2.85 l=1.9
XRS5 TAP6 TAP5 VSS sky130_fd_pr__res_high_po w=2.85 l=1.9
XRS4 TAP5 TAP4 VSS sky130_fd_pr__res_high_po w=2.85 l=1.9
XRS3 TAP4 TAP3 VSS sky130_fd_pr__res_high_po w=2.85 l=1.9
XRS2 TAP3 TAP2 VSS sky130_fd_pr__res_high_po w=2.85 l=1.9
XRS1 TAP2 TAP1 VSS sky130_fd_pr__res_high_po w=2.85 l=1.9
XRS0 TAP1 TAP0 VSS sky130_fd_pr__res_high_po w=2.85 l=1.9

* HALF STEP
* Two units in parallel make the half unit under TAP0. While HALF is low the wide
* switch shorts it, and its on-resistance leaves code 0 about 0.05 LSB above VSS.
XRH0 TAP0 VSS VSS sky130_fd_pr__res_high_po w=2.85 l=1.9
XRH1 TAP0 VSS VSS sky130_fd_pr__res_high_po w=2.85 l=1.9
XMH TAP0 HALFB VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; about 20 Ohm against 180 Ohm

* COMPLEMENTS
* Small inverters are enough because a code holds for a whole search step.
XMNCODE5 CODE5B CODE5 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPCODE5 CODE5B CODE5 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNCODE4 CODE4B CODE4 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPCODE4 CODE4B CODE4 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNCODE3 CODE3B CODE3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPCODE3 CODE3B CODE3 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNCODE2 CODE2B CODE2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPCODE2 CODE2B CODE2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNCODE1 CODE1B CODE1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPCODE1 CODE1B CODE1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNCODE0 CODE0B CODE0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPCODE0 CODE0B CODE0 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNHALF HALFB HALF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPHALF HALFB HALF VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* SELECTOR TREE
* Widths grow by the square root of two a level toward VTRIM. Every on switch
* hangs its gate and junctions on the string, so wide leaves slow the taps more
* than their lower resistance helps. The path is about 3 kOhm at ss_cold.
* CODE0 level
XM0_0 TAP0 CODE0B TREE1_0 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_1 TAP1 CODE0 TREE1_0 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_2 TAP2 CODE0B TREE1_1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_3 TAP3 CODE0 TREE1_1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_4 TAP4 CODE0B TREE1_2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_5 TAP5 CODE0 TREE1_2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_6 TAP6 CODE0B TREE1_3 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_7 TAP7 CODE0 TREE1_3 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_8 TAP8 CODE0B TREE1_4 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_9 TAP9 CODE0 TREE1_4 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_10 TAP10 CODE0B TREE1_5 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_11 TAP11 CODE0 TREE1_5 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_12 TAP12 CODE0B TREE1_6 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_13 TAP13 CODE0 TREE1_6 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_14 TAP14 CODE0B TREE1_7 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_15 TAP15 CODE0 TREE1_7 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_16 TAP16 CODE0B TREE1_8 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_17 TAP17 CODE0 TREE1_8 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_18 TAP18 CODE0B TREE1_9 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_19 TAP19 CODE0 TREE1_9 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_20 TAP20 CODE0B TREE1_10 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_21 TAP21 CODE0 TREE1_10 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_22 TAP22 CODE0B TREE1_11 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_23 TAP23 CODE0 TREE1_11 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_24 TAP24 CODE0B TREE1_12 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_25 TAP25 CODE0 TREE1_12 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_26 TAP26 CODE0B TREE1_13 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_27 TAP27 CODE0 TREE1_13 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_28 TAP28 CODE0B TREE1_14 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_29 TAP29 CODE0 TREE1_14 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_30 TAP30 CODE0B TREE1_15 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_31 TAP31 CODE0 TREE1_15 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_32 TAP32 CODE0B TREE1_16 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_33 TAP33 CODE0 TREE1_16 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_34 TAP34 CODE0B TREE1_17 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_35 TAP35 CODE0 TREE1_17 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_36 TAP36 CODE0B TREE1_18 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_37 TAP37 CODE0 TREE1_18 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_38 TAP38 CODE0B TREE1_19 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_39 TAP39 CODE0 TREE1_19 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_40 TAP40 CODE0B TREE1_20 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_41 TAP41 CODE0 TREE1_20 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_42 TAP42 CODE0B TREE1_21 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_43 TAP43 CODE0 TREE1_21 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_44 TAP44 CODE0B TREE1_22 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_45 TAP45 CODE0 TREE1_22 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_46 TAP46 CODE0B TREE1_23 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_47 TAP47 CODE0 TREE1_23 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_48 TAP48 CODE0B TREE1_24 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_49 TAP49 CODE0 TREE1_24 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_50 TAP50 CODE0B TREE1_25 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_51 TAP51 CODE0 TREE1_25 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_52 TAP52 CODE0B TREE1_26 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_53 TAP53 CODE0 TREE1_26 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_54 TAP54 CODE0B TREE1_27 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_55 TAP55 CODE0 TREE1_27 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_56 TAP56 CODE0B TREE1_28 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_57 TAP57 CODE0 TREE1_28 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_58 TAP58 CODE0B TREE1_29 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_59 TAP59 CODE0 TREE1_29 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_60 TAP60 CODE0B TREE1_30 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_61 TAP61 CODE0 TREE1_30 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_62 TAP62 CODE0B TREE1_31 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_63 TAP63 CODE0 TREE1_31 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* CODE1 level
XM1_0 TREE1_0 CODE1B TREE2_0 VSS sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
XM1_1 TREE1_1 CODE1 TREE2_0 VSS sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
XM1_2 TREE1_2 CODE1B TREE2_1 VSS sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
XM1_3 TREE1_3 CODE1 TREE2_1 VSS sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
XM1_4 TREE1_4 CODE1B TREE2_2 VSS sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
XM1_5 TREE1_5 CODE1 TREE2_2 VSS sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
XM1_6 TREE1_6 CODE1B TREE2_3 VSS sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
XM1_7 TREE1_7 CODE1 TREE2_3 VSS sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
XM1_8 TREE1_8 CODE1B TREE2_4 VSS sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
XM1_9 TREE1_9 CODE1 TREE2_4 VSS sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
XM1_10 TREE1_10 CODE1B TREE2_5 VSS sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
XM1_11 TREE1_11 CODE1 TREE2_5 VSS sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
XM1_12 TREE1_12 CODE1B TREE2_6 VSS sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
XM1_13 TREE1_13 CODE1 TREE2_6 VSS sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
XM1_14 TREE1_14 CODE1B TREE2_7 VSS sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
XM1_15 TREE1_15 CODE1 TREE2_7 VSS sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
XM1_16 TREE1_16 CODE1B TREE2_8 VSS sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
XM1_17 TREE1_17 CODE1 TREE2_8 VSS sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
XM1_18 TREE1_18 CODE1B TREE2_9 VSS sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
XM1_19 TREE1_19 CODE1 TREE2_9 VSS sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
XM1_20 TREE1_20 CODE1B TREE2_10 VSS sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
XM1_21 TREE1_21 CODE1 TREE2_10 VSS sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
XM1_22 TREE1_22 CODE1B TREE2_11 VSS sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
XM1_23 TREE1_23 CODE1 TREE2_11 VSS sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
XM1_24 TREE1_24 CODE1B TREE2_12 VSS sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
XM1_25 TREE1_25 CODE1 TREE2_12 VSS sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
XM1_26 TREE1_26 CODE1B TREE2_13 VSS sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
XM1_27 TREE1_27 CODE1 TREE2_13 VSS sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
XM1_28 TREE1_28 CODE1B TREE2_14 VSS sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
XM1_29 TREE1_29 CODE1 TREE2_14 VSS sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
XM1_30 TREE1_30 CODE1B TREE2_15 VSS sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
XM1_31 TREE1_31 CODE1 TREE2_15 VSS sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
* CODE2 level
XM2_0 TREE2_0 CODE2B TREE3_0 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2_1 TREE2_1 CODE2 TREE3_0 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2_2 TREE2_2 CODE2B TREE3_1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2_3 TREE2_3 CODE2 TREE3_1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2_4 TREE2_4 CODE2B TREE3_2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2_5 TREE2_5 CODE2 TREE3_2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2_6 TREE2_6 CODE2B TREE3_3 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2_7 TREE2_7 CODE2 TREE3_3 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2_8 TREE2_8 CODE2B TREE3_4 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2_9 TREE2_9 CODE2 TREE3_4 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2_10 TREE2_10 CODE2B TREE3_5 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2_11 TREE2_11 CODE2 TREE3_5 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2_12 TREE2_12 CODE2B TREE3_6 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2_13 TREE2_13 CODE2 TREE3_6 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2_14 TREE2_14 CODE2B TREE3_7 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2_15 TREE2_15 CODE2 TREE3_7 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* CODE3 level
XM3_0 TREE3_0 CODE3B TREE4_0 VSS sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18
XM3_1 TREE3_1 CODE3 TREE4_0 VSS sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18
XM3_2 TREE3_2 CODE3B TREE4_1 VSS sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18
XM3_3 TREE3_3 CODE3 TREE4_1 VSS sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18
XM3_4 TREE3_4 CODE3B TREE4_2 VSS sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18
XM3_5 TREE3_5 CODE3 TREE4_2 VSS sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18
XM3_6 TREE3_6 CODE3B TREE4_3 VSS sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18
XM3_7 TREE3_7 CODE3 TREE4_3 VSS sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18
* CODE4 level
XM4_0 TREE4_0 CODE4B TREE5_0 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM4_1 TREE4_1 CODE4 TREE5_0 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM4_2 TREE4_2 CODE4B TREE5_1 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM4_3 TREE4_3 CODE4 TREE5_1 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* CODE5 level
XM5_0 TREE5_0 CODE5B VTRIM VSS sky130_fd_pr__nfet_01v8 w=5.6 l=0.15 ad=1.624 as=1.624 pd=11.78 ps=11.78
XM5_1 TREE5_1 CODE5 VTRIM VSS sky130_fd_pr__nfet_01v8 w=5.6 l=0.15 ad=1.624 as=1.624 pd=11.78 ps=11.78

* WIRING
CVTRIM VTRIM VSS 10f ; route to the hold switches

.ends
