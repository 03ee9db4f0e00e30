cell = ["letra_mos_a", "letra_mos_b"]
