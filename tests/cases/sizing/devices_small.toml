# A small device table for the sizing's unit tests: four points an axis, round values near the kit's.
[corner.tt]
temp = 27.0
vcc = 2.5

[corner.tt.hbt]
current_ma = [0.2, 1.0, 2.0, 3.0]
vbe_v = [0.80, 0.85, 0.90, 0.95]
gm_ms = [11.0, 16.0, 21.0, 23.0]
cpi_ff = [5.3, 6.4, 7.7, 8.9]
cmu_ff = [1.8, 1.85, 1.9, 1.95]
rb_ohm = [65.0, 62.0, 60.0, 58.0]
cout_ff = [2.0, 2.0, 2.0, 2.0]
rise_k = [5.0, 10.0, 20.0, 30.0]
gm_intrinsic_ms = [16.0, 30.0, 50.0, 66.0]
cbe_intrinsic_ff = [6.1, 8.8, 13.4, 18.0]
re_ohm = [28.0, 28.0, 27.5, 27.0]

[corner.tt.varactor]
vgs_v = [-1.5, -0.5, 0.5, 1.5]
c_tune0_ff = [2.0, 2.2, 2.6, 3.0]
q_tune0 = [18.0, 15.0, 11.0, 9.0]
c_tune2_ff = [1.2, 1.3, 1.5, 2.9]
q_tune2 = [17.0, 16.0, 12.0, 9.0]

[corner.tt.mim]
area_ff_um2 = 1.5
perimeter_ff_um = 0.04

[corner.tt.rppd]
sheet_ohm = 250.0
contacts_ohm_um = 70.0

[corner.tt.nmos]
current_ua_per_um = [5.0, 20.0, 60.0, 120.0]
vgs_v = [0.45, 0.55, 0.70, 0.85]
copy_ratio = [0.69, 0.74, 0.74, 0.71]

[corner.slow_hot]
temp = 125.0
vcc = 2.375

[corner.slow_hot.hbt]
current_ma = [0.2, 1.0, 2.0, 3.0]
vbe_v = [0.74, 0.79, 0.84, 0.89]
gm_ms = [9.9, 14.4, 18.9, 20.7]
cpi_ff = [5.3, 6.4, 7.7, 8.9]
cmu_ff = [1.8, 1.85, 1.9, 1.95]
rb_ohm = [65.0, 62.0, 60.0, 58.0]
cout_ff = [2.0, 2.0, 2.0, 2.0]
rise_k = [5.0, 10.0, 20.0, 30.0]
gm_intrinsic_ms = [16.0, 30.0, 50.0, 66.0]
cbe_intrinsic_ff = [6.1, 8.8, 13.4, 18.0]
re_ohm = [28.0, 28.0, 27.5, 27.0]

[corner.slow_hot.varactor]
vgs_v = [-1.5, -0.5, 0.5, 1.5]
c_tune0_ff = [2.0, 2.2, 2.6, 3.0]
q_tune0 = [18.0, 15.0, 11.0, 9.0]
c_tune2_ff = [1.2, 1.3, 1.5, 2.9]
q_tune2 = [17.0, 16.0, 12.0, 9.0]

[corner.slow_hot.mim]
area_ff_um2 = 1.5
perimeter_ff_um = 0.04

[corner.slow_hot.rppd]
sheet_ohm = 250.0
contacts_ohm_um = 70.0

[corner.slow_hot.nmos]
current_ua_per_um = [5.0, 20.0, 60.0, 120.0]
vgs_v = [0.45, 0.55, 0.70, 0.85]
copy_ratio = [0.69, 0.74, 0.74, 0.71]

[corner.fast_cold]
temp = -40.0
vcc = 2.625

[corner.fast_cold.hbt]
current_ma = [0.2, 1.0, 2.0, 3.0]
vbe_v = [0.84, 0.89, 0.94, 0.99]
gm_ms = [12.1, 17.6, 23.1, 25.3]
cpi_ff = [5.3, 6.4, 7.7, 8.9]
cmu_ff = [1.8, 1.85, 1.9, 1.95]
rb_ohm = [65.0, 62.0, 60.0, 58.0]
cout_ff = [2.0, 2.0, 2.0, 2.0]
rise_k = [5.0, 10.0, 20.0, 30.0]
gm_intrinsic_ms = [16.0, 30.0, 50.0, 66.0]
cbe_intrinsic_ff = [6.1, 8.8, 13.4, 18.0]
re_ohm = [28.0, 28.0, 27.5, 27.0]

[corner.fast_cold.varactor]
vgs_v = [-1.5, -0.5, 0.5, 1.5]
c_tune0_ff = [2.0, 2.2, 2.6, 3.0]
q_tune0 = [18.0, 15.0, 11.0, 9.0]
c_tune2_ff = [1.2, 1.3, 1.5, 2.9]
q_tune2 = [17.0, 16.0, 12.0, 9.0]

[corner.fast_cold.mim]
area_ff_um2 = 1.5
perimeter_ff_um = 0.04

[corner.fast_cold.rppd]
sheet_ohm = 250.0
contacts_ohm_um = 70.0

[corner.fast_cold.nmos]
current_ua_per_um = [5.0, 20.0, 60.0, 120.0]
vgs_v = [0.45, 0.55, 0.70, 0.85]
copy_ratio = [0.69, 0.74, 0.74, 0.71]
