# Kick lifted the whole floating latch

With weak latch devices and a weak xinput_n, the kick on pull lifted boot_bottom, boot_top and the gate together by about 0.3 V, because the floating nodes had only some 40 fF to ground. Pull rose only 0.7 V above the bottom plate, the gate stayed boosted until the guard path fired, and xguard_n saw 1.91 V from drain to source (sampler bench, ss_cold, schematic, stress ratio 1.27). The fix is an 8 x 8 um MIM from boot_bottom to vss (xanchor), which holds the bottom plate still while the kick flips the latch.
