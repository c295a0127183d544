* vcm divider from the references
.subckt vcm_gen refp refn vcm vss
Xtop refp vcm vss rhigh w=0.5e-6 l=20e-6 b=9 $ 450 squares, about 0.6 Mohm, 0.5 uA from the references
Xbottom vcm refn vss rhigh w=0.5e-6 l=20e-6 b=9 $ equal to the top leg for a midpoint
Xdecouple1 vcm vss cap_cmim w=40e-6 l=40e-6 $ 4 x 2.4 pF absorb reset and clear charge
Xdecouple2 vcm vss cap_cmim w=40e-6 l=40e-6
Xdecouple3 vcm vss cap_cmim w=40e-6 l=40e-6
Xdecouple4 vcm vss cap_cmim w=40e-6 l=40e-6
.ends vcm_gen
