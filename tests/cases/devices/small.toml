# Hand-written device data for the reader's tests: one MOS table, exact straight lines for
# the passives, and mismatch points in both orders.

[mos]
w = 10.0

[[mos.table]]
device = "pfet_g5v0d10v5"
corner = "tt"
temp = 27
l = 2.0
vds = 1.0
density = [1e-08, 1e-07, 1e-06]
vgs = [0.9, 1.0, 1.2]
gm_id = [25.0, 20.0, 10.0]
gds_id = [0.1, 0.08, 0.05]
cgg_area = [1e-15, 1.5e-15, 2e-15]
cgd_w = [2e-16, 2e-16, 2.1e-16]
cgs_w = [1e-15, 1.5e-15, 2e-15]
vth = [1.0, 1.0, 1.0]

[mismatch]
corner = "tt"
temp = 27
seed = 1
samples = 500

[[mismatch.avt]]
device = "nfet_g5v0d10v5"
w = 10.0
l = 2.0
current = 1e-07
sigma_vgs = 0.002
avt = 9.0
avt_low = 8.5
avt_high = 9.5

[[mismatch.avt]]
device = "nfet_g5v0d10v5"
w = 4.0
l = 8.0
current = 1e-07
sigma_vgs = 0.0014
avt = 8.0
avt_low = 7.5
avt_high = 8.5

[[mismatch.avt]]
device = "pfet_g5v0d10v5"
w = 10.0
l = 2.0
current = 1e-07
sigma_vgs = 0.0028
avt = 12.0
avt_low = 11.3
avt_high = 12.7

[[mismatch.avt]]
device = "pfet_g5v0d10v5"
w = 4.0
l = 8.0
current = 1e-07
sigma_vgs = 0.0023
avt = 13.0
avt_low = 12.2
avt_high = 13.8

[[mismatch.beta]]
device = "nfet_g5v0d10v5"
abeta = 0.2

[[mismatch.beta]]
device = "nfet_g5v0d10v5"
abeta = 0.1

[[mismatch.beta]]
device = "pfet_g5v0d10v5"
abeta = 0.3

[[mismatch.beta]]
device = "pfet_g5v0d10v5"
abeta = 0.4

[resistor]
lengths = [1.0, 2.0, 4.0, 8.0]

# 500 ohm of heads and 1000 ohm per um of length at w 0.35, so 350 ohm per square
[[resistor.table]]
corner = "tt"
temp = 27
width = 0.35
resistance = [1500.0, 2500.0, 4500.0, 8500.0]

[mim]
sides = [5.0, 10.0, 20.0]

# 2 fF/um2 and 0.15 fF/um
[[mim.table]]
corner = "tt"
temp = 27
capacitance = [5.3e-14, 2.06e-13, 8.12e-13]
