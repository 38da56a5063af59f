# typical budgets; sub-unit currents at the bench's IREF
vmid_v = 0.6
tia_resistance_ohm = 9375.0
tia_offset_v = 0.0
comparator_offset_v = 0.9e-3
comparator_noise_v = 0.47e-3
hold_noise_v = 91e-6
wakeup_tau_s = 0.5e-6
settling_tau_s = 40e-9
seed = 1

[n_array]
subunit_a = 0.5e-6
subunit_sigma = 0.05

[p_array]
subunit_a = 0.5e-6
subunit_sigma = 0.05
