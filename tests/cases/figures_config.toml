# Binding and stretch rows for the datasheet figures' tests, in the form of signoff/relay.toml

[[spec]]
name = "sums_chain8_mix"
figure = "sums_chain8_mix.wrong_bits"
cell = "relay_chain8_mix"
max = 0
unit = "bits"
about = "sum bits that differ from the operation's sum"

[[spec]]
name = "carry_before_clks_chain8_mix"
figure = "sums_chain8_mix.late_carries"
cell = "relay_chain8_mix"
max = 0
unit = "carries"
about = "ripples whose carry comes after CLKS"

[[spec]]
name = "carry_chain8_mix_recorded"
figure = "carry_chain8_mix.delay_per_bit_ps"
cell = "relay_chain8_mix"
stretch = true
unit = "ps per bit"

[[spec]]
name = "sums_chain16_mix"
figure = "sums_chain16_mix.wrong_bits"
cell = "relay_chain16_mix"
max = 0
unit = "bits"

[[spec]]
name = "carry_before_clks_chain16_mix"
figure = "sums_chain16_mix.late_carries"
cell = "relay_chain16_mix"
max = 0
unit = "carries"

[[spec]]
name = "arb_pair_sense_r1_first"
figure = "arbiter.sense_r1_first"
cell = "relay_arb_pair"
min = 1
unit = "flag"
