* Mismatch figures with a garbled value

.param sg13g2_hv_nmos_delvto_mm  = 0.00q8
.param sg13g2_hv_nmos_factuo_mm  = 0.006
.param sg13g2_hv_pmos_delvto_mm  = 0.005
.param sg13g2_hv_pmos_factuo_mm  = 0.003
