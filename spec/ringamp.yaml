# Ring amplifier: what the ADC asks of its residue amplifier, read by `ringsize size`.
# The binding figures are those of signoff/ringamp_KIT.limits.toml; this file holds what the sizing
# needs of them and the targets it sizes to.

amplifier:
  gain: 4                   # CIN / CF
  load_pf: 1.0
  step_v: 0.4               # output step of a full residue
  settle_ns: 25             # from the amplify edge
  settle_error_pct: 0.1
  autozero_ns: 15
  amplify_ns: 40
  iref_ua: 5.0

current:
  limit_ua: 270             # mean over the amplify window, at the corner named
  corner: ff_hot

supplies:
  sky130: {min: 1.62, max: 1.98}
  sg13g2: {min: 1.08, max: 1.32}

targets:
  zeta: 0.7                 # least damping of the final settling, every corner and offset extreme
  supply_v_per_v: 0.261     # VOUT ripple per volt on VDD: the fourth cut's supply bench at ss_cold
  large_branch: 0.2         # gm of a large output device at rest over the small one's on its side
  slew_ns: 8                # the output branches at O2's full swing carry a full step's charge within this
