trim_dac static transfer, every code with HALF low and four codes with HALF high

* SUPPLY
VDD VDD 0 {vdd}
VSS VSS 0 0

* CODE COUNTER
* The bits count up once every 40 ns, two full passes. HALF rises for the second.
VCODE0 CODE0 0 pulse(0 {vdd} 40n 50p 50p 39.95n 80n)
VCODE1 CODE1 0 pulse(0 {vdd} 80n 50p 50p 79.95n 160n)
VCODE2 CODE2 0 pulse(0 {vdd} 160n 50p 50p 159.95n 320n)
VCODE3 CODE3 0 pulse(0 {vdd} 320n 50p 50p 319.95n 640n)
VCODE4 CODE4 0 pulse(0 {vdd} 640n 50p 50p 639.95n 1280n)
VCODE5 CODE5 0 pulse(0 {vdd} 1280n 50p 50p 1279.95n 2560n)
VHALF HALF 0 pulse(0 {vdd} 2560n 50p 50p 10u 20u)

XDUT VDD VSS CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 HALF VTRIM trim_dac

.tran 0.5n 5120n

* SAMPLES
* Each code is read 2 ns before the next count edge.
.meas tran v0 find v(VTRIM) at=38n
.meas tran v1 find v(VTRIM) at=78n
.meas tran v2 find v(VTRIM) at=118n
.meas tran v3 find v(VTRIM) at=158n
.meas tran v4 find v(VTRIM) at=198n
.meas tran v5 find v(VTRIM) at=238n
.meas tran v6 find v(VTRIM) at=278n
.meas tran v7 find v(VTRIM) at=318n
.meas tran v8 find v(VTRIM) at=358n
.meas tran v9 find v(VTRIM) at=398n
.meas tran v10 find v(VTRIM) at=438n
.meas tran v11 find v(VTRIM) at=478n
.meas tran v12 find v(VTRIM) at=518n
.meas tran v13 find v(VTRIM) at=558n
.meas tran v14 find v(VTRIM) at=598n
.meas tran v15 find v(VTRIM) at=638n
.meas tran v16 find v(VTRIM) at=678n
.meas tran v17 find v(VTRIM) at=718n
.meas tran v18 find v(VTRIM) at=758n
.meas tran v19 find v(VTRIM) at=798n
.meas tran v20 find v(VTRIM) at=838n
.meas tran v21 find v(VTRIM) at=878n
.meas tran v22 find v(VTRIM) at=918n
.meas tran v23 find v(VTRIM) at=958n
.meas tran v24 find v(VTRIM) at=998n
.meas tran v25 find v(VTRIM) at=1038n
.meas tran v26 find v(VTRIM) at=1078n
.meas tran v27 find v(VTRIM) at=1118n
.meas tran v28 find v(VTRIM) at=1158n
.meas tran v29 find v(VTRIM) at=1198n
.meas tran v30 find v(VTRIM) at=1238n
.meas tran v31 find v(VTRIM) at=1278n
.meas tran v32 find v(VTRIM) at=1318n
.meas tran v33 find v(VTRIM) at=1358n
.meas tran v34 find v(VTRIM) at=1398n
.meas tran v35 find v(VTRIM) at=1438n
.meas tran v36 find v(VTRIM) at=1478n
.meas tran v37 find v(VTRIM) at=1518n
.meas tran v38 find v(VTRIM) at=1558n
.meas tran v39 find v(VTRIM) at=1598n
.meas tran v40 find v(VTRIM) at=1638n
.meas tran v41 find v(VTRIM) at=1678n
.meas tran v42 find v(VTRIM) at=1718n
.meas tran v43 find v(VTRIM) at=1758n
.meas tran v44 find v(VTRIM) at=1798n
.meas tran v45 find v(VTRIM) at=1838n
.meas tran v46 find v(VTRIM) at=1878n
.meas tran v47 find v(VTRIM) at=1918n
.meas tran v48 find v(VTRIM) at=1958n
.meas tran v49 find v(VTRIM) at=1998n
.meas tran v50 find v(VTRIM) at=2038n
.meas tran v51 find v(VTRIM) at=2078n
.meas tran v52 find v(VTRIM) at=2118n
.meas tran v53 find v(VTRIM) at=2158n
.meas tran v54 find v(VTRIM) at=2198n
.meas tran v55 find v(VTRIM) at=2238n
.meas tran v56 find v(VTRIM) at=2278n
.meas tran v57 find v(VTRIM) at=2318n
.meas tran v58 find v(VTRIM) at=2358n
.meas tran v59 find v(VTRIM) at=2398n
.meas tran v60 find v(VTRIM) at=2438n
.meas tran v61 find v(VTRIM) at=2478n
.meas tran v62 find v(VTRIM) at=2518n
.meas tran v63 find v(VTRIM) at=2558n
.meas tran vh0 find v(VTRIM) at=2598n
.meas tran vh21 find v(VTRIM) at=3438n
.meas tran vh42 find v(VTRIM) at=4278n
.meas tran vh63 find v(VTRIM) at=5118n
.meas tran vtap find v(XDUT.VTAP) at=38n
.meas tran idd find i(VDD) at=38n

* FIGURES
.meas tran tap_v param='vtap'
.meas tran lsb_mv param='(v63-v0)/63*1000'
.meas tran string_ua param='-idd*1e6'
.meas tran zero_lsb param='v0/(lsb_mv/1000)'
.meas tran dnl0 param='abs((v1-v0)/(lsb_mv/1000)-1)'
.meas tran dnl1 param='abs((v2-v1)/(lsb_mv/1000)-1)'
.meas tran dnl2 param='abs((v3-v2)/(lsb_mv/1000)-1)'
.meas tran dnl3 param='abs((v4-v3)/(lsb_mv/1000)-1)'
.meas tran dnl4 param='abs((v5-v4)/(lsb_mv/1000)-1)'
.meas tran dnl5 param='abs((v6-v5)/(lsb_mv/1000)-1)'
.meas tran dnl6 param='abs((v7-v6)/(lsb_mv/1000)-1)'
.meas tran dnl7 param='abs((v8-v7)/(lsb_mv/1000)-1)'
.meas tran dnl8 param='abs((v9-v8)/(lsb_mv/1000)-1)'
.meas tran dnl9 param='abs((v10-v9)/(lsb_mv/1000)-1)'
.meas tran dnl10 param='abs((v11-v10)/(lsb_mv/1000)-1)'
.meas tran dnl11 param='abs((v12-v11)/(lsb_mv/1000)-1)'
.meas tran dnl12 param='abs((v13-v12)/(lsb_mv/1000)-1)'
.meas tran dnl13 param='abs((v14-v13)/(lsb_mv/1000)-1)'
.meas tran dnl14 param='abs((v15-v14)/(lsb_mv/1000)-1)'
.meas tran dnl15 param='abs((v16-v15)/(lsb_mv/1000)-1)'
.meas tran dnl16 param='abs((v17-v16)/(lsb_mv/1000)-1)'
.meas tran dnl17 param='abs((v18-v17)/(lsb_mv/1000)-1)'
.meas tran dnl18 param='abs((v19-v18)/(lsb_mv/1000)-1)'
.meas tran dnl19 param='abs((v20-v19)/(lsb_mv/1000)-1)'
.meas tran dnl20 param='abs((v21-v20)/(lsb_mv/1000)-1)'
.meas tran dnl21 param='abs((v22-v21)/(lsb_mv/1000)-1)'
.meas tran dnl22 param='abs((v23-v22)/(lsb_mv/1000)-1)'
.meas tran dnl23 param='abs((v24-v23)/(lsb_mv/1000)-1)'
.meas tran dnl24 param='abs((v25-v24)/(lsb_mv/1000)-1)'
.meas tran dnl25 param='abs((v26-v25)/(lsb_mv/1000)-1)'
.meas tran dnl26 param='abs((v27-v26)/(lsb_mv/1000)-1)'
.meas tran dnl27 param='abs((v28-v27)/(lsb_mv/1000)-1)'
.meas tran dnl28 param='abs((v29-v28)/(lsb_mv/1000)-1)'
.meas tran dnl29 param='abs((v30-v29)/(lsb_mv/1000)-1)'
.meas tran dnl30 param='abs((v31-v30)/(lsb_mv/1000)-1)'
.meas tran dnl31 param='abs((v32-v31)/(lsb_mv/1000)-1)'
.meas tran dnl32 param='abs((v33-v32)/(lsb_mv/1000)-1)'
.meas tran dnl33 param='abs((v34-v33)/(lsb_mv/1000)-1)'
.meas tran dnl34 param='abs((v35-v34)/(lsb_mv/1000)-1)'
.meas tran dnl35 param='abs((v36-v35)/(lsb_mv/1000)-1)'
.meas tran dnl36 param='abs((v37-v36)/(lsb_mv/1000)-1)'
.meas tran dnl37 param='abs((v38-v37)/(lsb_mv/1000)-1)'
.meas tran dnl38 param='abs((v39-v38)/(lsb_mv/1000)-1)'
.meas tran dnl39 param='abs((v40-v39)/(lsb_mv/1000)-1)'
.meas tran dnl40 param='abs((v41-v40)/(lsb_mv/1000)-1)'
.meas tran dnl41 param='abs((v42-v41)/(lsb_mv/1000)-1)'
.meas tran dnl42 param='abs((v43-v42)/(lsb_mv/1000)-1)'
.meas tran dnl43 param='abs((v44-v43)/(lsb_mv/1000)-1)'
.meas tran dnl44 param='abs((v45-v44)/(lsb_mv/1000)-1)'
.meas tran dnl45 param='abs((v46-v45)/(lsb_mv/1000)-1)'
.meas tran dnl46 param='abs((v47-v46)/(lsb_mv/1000)-1)'
.meas tran dnl47 param='abs((v48-v47)/(lsb_mv/1000)-1)'
.meas tran dnl48 param='abs((v49-v48)/(lsb_mv/1000)-1)'
.meas tran dnl49 param='abs((v50-v49)/(lsb_mv/1000)-1)'
.meas tran dnl50 param='abs((v51-v50)/(lsb_mv/1000)-1)'
.meas tran dnl51 param='abs((v52-v51)/(lsb_mv/1000)-1)'
.meas tran dnl52 param='abs((v53-v52)/(lsb_mv/1000)-1)'
.meas tran dnl53 param='abs((v54-v53)/(lsb_mv/1000)-1)'
.meas tran dnl54 param='abs((v55-v54)/(lsb_mv/1000)-1)'
.meas tran dnl55 param='abs((v56-v55)/(lsb_mv/1000)-1)'
.meas tran dnl56 param='abs((v57-v56)/(lsb_mv/1000)-1)'
.meas tran dnl57 param='abs((v58-v57)/(lsb_mv/1000)-1)'
.meas tran dnl58 param='abs((v59-v58)/(lsb_mv/1000)-1)'
.meas tran dnl59 param='abs((v60-v59)/(lsb_mv/1000)-1)'
.meas tran dnl60 param='abs((v61-v60)/(lsb_mv/1000)-1)'
.meas tran dnl61 param='abs((v62-v61)/(lsb_mv/1000)-1)'
.meas tran dnl62 param='abs((v63-v62)/(lsb_mv/1000)-1)'
.meas tran dnl_lsb param='max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(dnl0,dnl1),dnl2),dnl3),dnl4),dnl5),dnl6),dnl7),dnl8),dnl9),dnl10),dnl11),dnl12),dnl13),dnl14),dnl15),dnl16),dnl17),dnl18),dnl19),dnl20),dnl21),dnl22),dnl23),dnl24),dnl25),dnl26),dnl27),dnl28),dnl29),dnl30),dnl31),dnl32),dnl33),dnl34),dnl35),dnl36),dnl37),dnl38),dnl39),dnl40),dnl41),dnl42),dnl43),dnl44),dnl45),dnl46),dnl47),dnl48),dnl49),dnl50),dnl51),dnl52),dnl53),dnl54),dnl55),dnl56),dnl57),dnl58),dnl59),dnl60),dnl61),dnl62)'
.meas tran half0_lsb param='(vh0-v0)/(lsb_mv/1000)'
.meas tran half21_lsb param='(vh21-v21)/(lsb_mv/1000)'
.meas tran half42_lsb param='(vh42-v42)/(lsb_mv/1000)'
.meas tran half63_lsb param='(vh63-v63)/(lsb_mv/1000)'

.end
