# Loop bench locked in a band the logic would not choose

The loop bench once chose its band by its own binary search at vint 0.325 V on the open-loop oscillator deck with both dividers, while txpll_ctrl searches at the preset's middle tap, which follows the supply (0.309 V at ss, 0.341 V at ff). At ff the bench took band 27 and locked at vint 0.314 V, where its settling run gave a static phase error of +2.03 ps and the held-ring runs read only 28 uA of integral charge a second of error against Ii = 50.6 uA. The model bench's calibration chose band 28 there, and at ss the bench's rule would have given band 7 against the logic's 6.

The bench now searches at the preset tap on the model bench's own table runs (pllsim/blocks.py, Ring.nearest), and gets the logic's band at every corner (14, 6 and 28). In band 28 the loop locks at 0.350 V, the held-ring gain is 80 uA a second of error, and the static phase error is -0.30 ps (clean-clone CI of 583d0d4). The dependence of the static phase error on the lock point within the control range is not yet swept and stays listed in signoff/pending (check.spe_lock_window).
