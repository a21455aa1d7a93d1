* lempf filter model, Verilog-A transconductors and capacitors

.model gm_cell lempf_gm
.model cap_cell lempf_cap

.subckt lempf_model inp inn outp outn ref
+ gm_g1l=1m vl_g1l=1 tau_g1l=0 go_g1l=0 gcm_g1l=0 gmc_g1l=0 k2_g1l=0 kc_g1l=0 k2o_g1l=0 cin_g1l=0 cout_g1l=0 noise_g1l=0 fcorner_g1l=0
+ gm_g3l=1m vl_g3l=1 tau_g3l=0 go_g3l=0 gcm_g3l=0 gmc_g3l=0 k2_g3l=0 kc_g3l=0 k2o_g3l=0 cin_g3l=0 cout_g3l=0 noise_g3l=0 fcorner_g3l=0
+ gm_gl1=1m vl_gl1=1 tau_gl1=0 go_gl1=0 gcm_gl1=0 gmc_gl1=0 k2_gl1=0 kc_gl1=0 k2o_gl1=0 cin_gl1=0 cout_gl1=0 noise_gl1=0 fcorner_gl1=0
+ gm_gl3=1m vl_gl3=1 tau_gl3=0 go_gl3=0 gcm_gl3=0 gmc_gl3=0 k2_gl3=0 kc_gl3=0 k2o_gl3=0 cin_gl3=0 cout_gl3=0 noise_gl3=0 fcorner_gl3=0
+ gm_t1=1m vl_t1=1 tau_t1=0 go_t1=0 gcm_t1=0 gmc_t1=0 k2_t1=0 kc_t1=0 k2o_t1=0 cin_t1=0 cout_t1=0 noise_t1=0 fcorner_t1=0
+ gm_t3=1m vl_t3=1 tau_t3=0 go_t3=0 gcm_t3=0 gmc_t3=0 k2_t3=0 kc_t3=0 k2o_t3=0 cin_t3=0 cout_t3=0 noise_t3=0 fcorner_t3=0
+ gm_o=1m vl_o=1 tau_o=0 go_o=0 gcm_o=0 gmc_o=0 k2_o=0 kc_o=0 k2o_o=0 cin_o=0 cout_o=0 noise_o=0 fcorner_o=0
+ c1=4.5p cl=4.1p c3=4.5p c2=0.4p r1=1 rl=1 r3=1 cb1=0 cbl=0 cb3=0
+ cw1=0 cwl=0 cw3=0 cwo=0 ckl=0 ck3=0

* gyrator: node 1 and node 3 into L, L back into 1 and 3
ng1l inp inn nln nlp ref gm_cell gm={gm_g1l} vl={vl_g1l} tau={tau_g1l} go={go_g1l} gcm={gcm_g1l}
+ gmc={gmc_g1l} k2={k2_g1l} kc={kc_g1l} k2o={k2o_g1l}
+ cin={cin_g1l} cout={cout_g1l} noise={noise_g1l} fcorner={fcorner_g1l}
ng3l n3p n3n nlp nln ref gm_cell gm={gm_g3l} vl={vl_g3l} tau={tau_g3l} go={go_g3l} gcm={gcm_g3l}
+ gmc={gmc_g3l} k2={k2_g3l} kc={kc_g3l} k2o={k2o_g3l}
+ cin={cin_g3l} cout={cout_g3l} noise={noise_g3l} fcorner={fcorner_g3l}
ngl1 nlp nln inp inn ref gm_cell gm={gm_gl1} vl={vl_gl1} tau={tau_gl1} go={go_gl1} gcm={gcm_gl1}
+ gmc={gmc_gl1} k2={k2_gl1} kc={kc_gl1} k2o={k2o_gl1}
+ cin={cin_gl1} cout={cout_gl1} noise={noise_gl1} fcorner={fcorner_gl1}
ngl3 nlp nln n3n n3p ref gm_cell gm={gm_gl3} vl={vl_gl3} tau={tau_gl3} go={go_gl3} gcm={gcm_gl3}
+ gmc={gmc_gl3} k2={k2_gl3} kc={kc_gl3} k2o={k2o_gl3}
+ cin={cin_gl3} cout={cout_gl3} noise={noise_gl3} fcorner={fcorner_gl3}

* terminations and the 2 gm output
nt1 inp inn inp inn ref gm_cell gm={gm_t1} vl={vl_t1} tau={tau_t1} go={go_t1} gcm={gcm_t1}
+ gmc={gmc_t1} k2={k2_t1} kc={kc_t1} k2o={k2o_t1}
+ cin={cin_t1} cout={cout_t1} noise={noise_t1} fcorner={fcorner_t1}
nt3 n3p n3n n3p n3n ref gm_cell gm={gm_t3} vl={vl_t3} tau={tau_t3} go={go_t3} gcm={gcm_t3}
+ gmc={gmc_t3} k2={k2_t3} kc={kc_t3} k2o={k2o_t3}
+ cin={cin_t3} cout={cout_t3} noise={noise_t3} fcorner={fcorner_t3}
no1 n3p n3n outp outn ref gm_cell gm={gm_o} vl={vl_o} tau={tau_o} go={go_o} gcm={gcm_o}
+ gmc={gmc_o} k2={k2_o} kc={kc_o} k2o={k2o_o}
+ cin={cin_o} cout={cout_o} noise={noise_o} fcorner={fcorner_o}
no2 n3p n3n outp outn ref gm_cell gm={gm_o} vl={vl_o} tau={tau_o} go={go_o} gcm={gcm_o}
+ gmc={gmc_o} k2={k2_o} kc={kc_o} k2o={k2o_o}
+ cin={cin_o} cout={cout_o} noise={noise_o} fcorner={fcorner_o}

* ladder capacitors, C1, CL and C3 on the compensation resistors and their own capacitance
nc1p inp b1p cap_cell c={c1}
nc1n inn b1n cap_cell c={c1}
nclp nlp blp cap_cell c={cl}
ncln nln bln cap_cell c={cl}
nc3p n3p b3p cap_cell c={c3}
nc3n n3n b3n cap_cell c={c3}
nc2p inp n3p cap_cell c={c2}
nc2n inn n3n cap_cell c={c2}
r1p b1p 0 {r1}
r1n b1n 0 {r1}
rlp blp 0 {rl}
rln bln 0 {rl}
r3p b3p 0 {r3}
r3n b3n 0 {r3}
nb1p b1p 0 cap_cell c={cb1}
nb1n b1n 0 cap_cell c={cb1}
nblp blp 0 cap_cell c={cbl}
nbln bln 0 cap_cell c={cbl}
nb3p b3p 0 cap_cell c={cb3}
nb3n b3n 0 cap_cell c={cb3}

* wire loads, and the power-down clamps of nodes L and 3
nw1p inp 0 cap_cell c={cw1}
nw1n inn 0 cap_cell c={cw1}
nwlp nlp 0 cap_cell c={cwl}
nwln nln 0 cap_cell c={cwl}
nw3p n3p 0 cap_cell c={cw3}
nw3n n3n 0 cap_cell c={cw3}
nwop outp 0 cap_cell c={cwo}
nwon outn 0 cap_cell c={cwo}
nklp nlp 0 cap_cell c={ckl}
nkln nln 0 cap_cell c={ckl}
nk3p n3p 0 cap_cell c={ck3}
nk3n n3n 0 cap_cell c={ck3}

.ends lempf_model
