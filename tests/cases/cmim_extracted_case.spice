* cmim_array, a hand-made case in the format of Magic's extraction, not an extraction
.subckt cmim_array TOP BOT VSS
X0 TOP__label0xt0 BOT__label1xt0 cap_cmim l=20u w=20u
X1 TOP__label0xt1 BOT__label1xt1 cap_cmim l=20u w=20u
Rw0 TOP TOP__label0xt0 0.1
Rw1 TOP TOP__label0xt1 0.1
Rw2 BOT BOT__label1xt0 0.2
Rw3 BOT BOT__label1xt1 0.2
Cw0 BOT__label1xt0 VSS 3e-15
Cw1 BOT VSS 5e-15
Cw2 TOP__label0xt0 VSS 1e-15
Cw3 VSS TOP 0.6f
Cw4 BOT__label1xt1 TOP__label0xt0 2e-15
Cw5 TOP BOT 1e-15
Cw6 TOP__label0xt0 TOP__label0xt1 4e-15
.ends cmim_array
