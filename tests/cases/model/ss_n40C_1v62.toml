# Copied as a test input from the model bench run of signoff sim at ss_n40C_1v62 (extracted core)
# trip model parameters at ss_n40C_1v62, written by model/bench.py from block runs
corner = "ss_n40C_1v62"

[nominal]
bitline_v = 0.199424445  # regulated bitline V_bl
replica_v = 0.199424445  # replica clamp source V_r
switch_ohm = 102.975379  # fuse switch R_sw
replica_switch_ohm = 102.984918  # replica switch R_swr
reference_ohm = 2652.85989  # reference resistor R_ref
fuse_ratio = 0.248994409  # fuse mirror ratio k_f
reference_ratio = 0.248994409  # reference mirror ratio k_r
fuse_keepalive_ua = 2.41507128  # keep-alive sink on dfuse
reference_keepalive_ua = 2.41507128  # keep-alive sink on dref
fuse_bleed_ua = 10.5299606  # bleed on bl
reference_bleed_ua = 10.5299606  # bleed on sref
latch_offset_ua = -0.100396  # latch offset I_os, fuse less reference input

[sigma]
ratio_sigma_pct = 1.72680448  # one sigma of k_r / k_f
clamp_offset_sigma_mv = 0.645442096  # one sigma of V_bl - V_r
bleed_sigma_ua = 0.345632778  # one sigma of the bleed difference
keepalive_sigma_ua = 0.49083834  # one sigma of the keep-alive difference
latch_offset_sigma_ua = 0.131146493  # one sigma of I_os
reference_sigma_pct = 0.425688958  # one sigma of R_ref
switch_sigma_ohm = 0.7068067  # one sigma of R_swr - R_sw
mirror_correlation = 0.934619367  # correlation of k_r / k_f with the keep-alive difference

[noise]
noise_ua = 0.932250785  # fuse leg current noise from .noise, rms (estimate)
noise_band_hz = 250000000  # upper end of the noise integral

[counts]
block_samples = 30  # mismatch instances of mirror, clamp pair, latch and reference resistor
switch_samples = 10  # mismatch instances of mux
