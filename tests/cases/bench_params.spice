* Bench parameters for the macro-model cases
.param m11_w=6 m11_l=0.35 m8_w=4 m8_l=8 m8c_w=4 m8c_l=1 ibias=0.5u
