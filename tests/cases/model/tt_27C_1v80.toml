# Copied as a test input from the model bench run of signoff sim at tt_27C_1v80 (extracted core)
# trip model parameters at tt_27C_1v80, written by model/bench.py from block runs
corner = "tt_27C_1v80"

[nominal]
bitline_v = 0.199234714  # regulated bitline V_bl
replica_v = 0.199234714  # replica clamp source V_r
switch_ohm = 95.948772  # fuse switch R_sw
replica_switch_ohm = 95.9487763  # replica switch R_swr
reference_ohm = 2399.86861  # reference resistor R_ref
fuse_ratio = 0.250730714  # fuse mirror ratio k_f
reference_ratio = 0.250730714  # reference mirror ratio k_r
fuse_keepalive_ua = 2.74143086  # keep-alive sink on dfuse
reference_keepalive_ua = 2.74143086  # keep-alive sink on dref
fuse_bleed_ua = 11.0599619  # bleed on bl
reference_bleed_ua = 11.0599619  # bleed on sref
latch_offset_ua = -0.111042  # latch offset I_os, fuse less reference input

[sigma]
ratio_sigma_pct = 1.42935521  # one sigma of k_r / k_f
clamp_offset_sigma_mv = 0.646049148  # one sigma of V_bl - V_r
bleed_sigma_ua = 0.312537652  # one sigma of the bleed difference
keepalive_sigma_ua = 0.41101578  # one sigma of the keep-alive difference
latch_offset_sigma_ua = 0.155903515  # one sigma of I_os
reference_sigma_pct = 0.422352293  # one sigma of R_ref
switch_sigma_ohm = 0.533135327  # one sigma of R_swr - R_sw
mirror_correlation = 0.917348421  # correlation of k_r / k_f with the keep-alive difference

[noise]
noise_ua = 1.1084462  # fuse leg current noise from .noise, rms (estimate)
noise_band_hz = 250000000  # upper end of the noise integral

[counts]
block_samples = 30  # mismatch instances of mirror, clamp pair, latch and reference resistor
switch_samples = 10  # mismatch instances of mux
