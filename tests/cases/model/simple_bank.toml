# Round-number bank corner: the simple corner with a group switch on each leg
corner = "simple_bank"

[nominal]
bitline_v = 0.2
replica_v = 0.2
switch_ohm = 100
replica_switch_ohm = 100
reference_ohm = 2400
fuse_ratio = 0.25
reference_ratio = 0.25
fuse_keepalive_ua = 0
reference_keepalive_ua = 0
fuse_bleed_ua = 0
reference_bleed_ua = 0
latch_offset_ua = 0

[sigma]
ratio_sigma_pct = 1.0
clamp_offset_sigma_mv = 0
bleed_sigma_ua = 0
keepalive_sigma_ua = 0
latch_offset_sigma_ua = 0
reference_sigma_pct = 0
switch_sigma_ohm = 0
mirror_correlation = 0

[noise]
noise_ua = 1.0
noise_band_hz = 250e6

[counts]
block_samples = 30
switch_samples = 10

[group]
group_switch_ohm = 100
group_replica_switch_ohm = 120
group_switch_sigma_ohm = 0
