* Isolated p-well to deep n-well junction
* The kit's parameters of sky130_fd_pr__model__parasitic__diode_pw2dn (models_diodes.spice,
* continuous set) with the series resistance set to zero. The kit's 900e-12 Ohm m2 over 36 um2 is
* about 25 pOhm, an internal node that ngspice 45 cannot resolve: on a 20 kOhm node at 0.2 V it held
* about 1 uA of false current and a 21 mV error, against 1.6 pA with no series resistance.
* The corner and mismatch terms are the kit's own parameters, so corners still apply.
.subckt pwell_junction a c area=1 perim=1
d1 a c pwell_junction_diode area={area} pj={perim}
.model pwell_junction_diode d
+ level=3 tlevc=1 area=1e12
+ cj={sw_pw_dnw_cj*1e-12} mj=0.33982 pb=0.58758
+ cjsw={3.743e-010*1e-6*sw_func_pw_dnw_cj} mjsw=0.23357 php=0.5348
+ cta=0.0016157 ctp=0.0008 tpb=0.0025003 tphp=0.001675
+ js=1.4693e-017 jsw=7.41e-018 n=1.0791 rs=0 ik={2.08e-009/1e-12}
+ bv={16.38/(1+0.3*(sw_func_pw_dnw_cj-1))} ibv=0.00106 trs=0
+ eg=1.17 xti=3.0 tref=30 tcv=0 gap1=0.000473 gap2=1110
.ends pwell_junction
