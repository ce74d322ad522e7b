* Lanvara core as its resonator model, fitted values in the model_ parameters
.subckt lanvara_core vdd vss xp xn q0 q1 q2 q3 q4 q5 b0 b1 vtune ibias
N1 xp xn yp yn q0 q1 q2 q3 q4 q5 b0 b1 vdd vss resonator_core
.model resonator_core resonator
+ c1={model_c1} g1={model_g1} gx={model_gx} vlimx={model_vlimx}
+ c2={model_c2} g2={model_g2} cb0={model_cb0} gb0={model_gb0} cb1={model_cb1} gb1={model_gb1}
+ gm1={model_gm1} vlim1={model_vlim1} gm2={model_gm2} vlim2={model_vlim2}
+ gn_ref={model_gn_ref} cn_ref={model_cn_ref} code_ref={model_code_ref}
+ gn_power={model_gn_power} cn_power={model_cn_power} vlimn={model_vlimn}
+ vx0={model_vx0} ixp={model_ixp} ixn={model_ixn} vy0={model_vy0}

* the gm reference's input as the tree's line sees it, about one diode
Rib ibias ib {1 / model_gib}
Vib ib vss dc {model_vib - model_iib / model_gib}
.ends lanvara_core
