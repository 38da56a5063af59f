# sub-unit currents at the bench's IREF; the N array raises the TIA output, the P array lowers it
vmid_v = 0.6
tia_resistance_ohm = 9375.0
tia_offset_v = 0.0
comparator_offset_v = 0.0
comparator_noise_v = 0.0
hold_noise_v = 0.0
wakeup_tau_s = 0.0
settling_tau_s = 0.0
seed = 1

[n_array]
subunit_a = 0.5e-6

[p_array]
subunit_a = 0.5e-6
