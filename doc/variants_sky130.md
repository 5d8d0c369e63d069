# Network faults on variant specifications

The network faults of `signoff/predistorter_sky130.toml` are planted after the sizer, in `network.drawn` on a copy of the project, so each one is drawn on whatever network the specification gave. Their strength follows that network.

| fault | change to the drawn network | row it must fail |
|---|---|---|
| cb_tenth | Cb1 and Cb2 units drawn at a tenth of their capacitance | insertion_loss |
| larger_anodes | anodes drawn with a larger side than the specification gives, the least whole micrometre at which the paper's model puts the worst loss 0.5 dB past the row, and at most 50 um, the largest side that a specification may give | insertion_loss |
| added_rb_segments | more Rb segments than the sizer picked, the fewest at which the model puts the worst expansion 0.2 dB short of the row, and at most ten times the sizer's count | gain_expansion |
| cj_cb_swap | Cj and Cb trade places in equation (1) | the equation (1) test |

The worst point is taken over the row's corners and VREF points, as the sizer takes it. larger_anodes and added_rb_segments replace ten_anodes and rb_16k, which drew ten anodes and eight 2 kOhm segments on any design (design review, row B10). The loss fault grows the anode side, not the count, because the project's diode cards (`diode.check_array`) take at most 64 anodes, the most that a specification may give, and a network of three 3 um anodes needs more than 64 of them before it loses 0.5 dB too much. The patched `network.drawn` also runs inside `ardent-sizer size`, where the sizer reads only the Cdec side from it, so the sizer's pick and its confirmation are those of the clean design.

## Variants

Each variant changes one setting of `spec/sky130.toml`. They are in `tests/cases/variants/`, and anode_um = 10 is the default itself.

| variant | change | sized network |
|---|---|---|
| default | none | one 10 um anode, Rb 2 x 2 kOhm, Cb 5 x 1.85 pF |
| anode_3 | anode_um = 3 | three 3 um anodes, Rb 2 x 2 kOhm, Cb 5 x 1.85 pF |
| anode_5 | anode_um = 5 | two 5 um anodes, Rb 2 x 2 kOhm, Cb 5 x 1.85 pF |
| anode_15 | anode_um = 15 | one 15 um anode, Rb 2 x 2 kOhm, Cb 6 x 1.85 pF |
| anode_25 | anode_um = 25 | one 25 um anode, Rb 3 x 2 kOhm, Cb 4 x 1.85 pF |
| anode_28 | anode_um = 28 | one 28 um anode, Rb 3 x 2 kOhm, Cb 4 x 1.85 pF |
| one_anode | max_anodes = 1 | as the default |

`tests/test_fault_strength.py` sizes every variant with the model alone, applies each fault patch to a copy of the package, and holds the faulted network to its margin in the model. It also holds that the fault draws the least step that reaches the margin (one step less does not), or its largest step where none does, and that it changes nothing but its own quantity. The test runs in `make test`. It uses the same model as the patches, so it shows that each patch does what it says on each variant, and only `make variants` shows that signoff catches the fault.

`make variants` runs outside CI. It copies the project once for each variant into `build/variants/NAME`, puts the variant in place of `spec/sky130.toml`, and runs `make signoff` there, two variants at once. It prints the sized network, the two network rows, the verdict and every fault with the network that its build drew, the figure that caught it and the model's figure for the same network. It exits with an error if a variant does not end SIGNOFF OPEN or PASS with every fault caught.

## Results

`make variants` on 942acfa took 229 s with two variants at once, on six cores of an 8-core machine. Every variant but anode_28 ended SIGNOFF OPEN, open only through the rows of `signoff/pending`, with every fault caught by value. anode_28 ended SIGNOFF FAIL (see below), so `make variants` exited with an error.

| variant | fault | drawn network | signoff, after extraction | model |
|---|---|---|---|---|
| default | larger_anodes | 1 x 32 um, Rb 2 x 2 kOhm, Cb 5 units of 30.26 um | 2.902 dB at ss_hot | 2.600 dB at ss_hot |
| default | added_rb_segments | 1 x 10 um, Rb 6 x 2 kOhm, Cb 5 units of 30.26 um | 0.302 dB at ss_hot | 0.293 dB at ss_hot |
| default | cb_tenth | 1 x 10 um, Rb 2 x 2 kOhm, Cb 5 units of 9.465 um | 7.245 dB at ff_cold | 7.632 dB at ff_cold |
| anode_3 | larger_anodes | 3 x 19 um, Rb 2 x 2 kOhm, Cb 5 units of 30.26 um | 3.030 dB at ss_hot | 2.699 dB at ss_hot |
| anode_3 | added_rb_segments | 3 x 3 um, Rb 6 x 2 kOhm, Cb 5 units of 30.26 um | 0.264 dB at ss_hot | 0.263 dB at ss_hot |
| anode_3 | cb_tenth | 3 x 3 um, Rb 2 x 2 kOhm, Cb 5 units of 9.465 um | 6.877 dB at ff_cold | 7.248 dB at ff_cold |
| anode_5 | larger_anodes | 2 x 23 um, Rb 2 x 2 kOhm, Cb 5 units of 30.26 um | 2.961 dB at ss_hot | 2.655 dB at ss_hot |
| anode_5 | added_rb_segments | 2 x 5 um, Rb 6 x 2 kOhm, Cb 5 units of 30.26 um | 0.276 dB at ss_hot | 0.272 dB at ss_hot |
| anode_5 | cb_tenth | 2 x 5 um, Rb 2 x 2 kOhm, Cb 5 units of 9.465 um | 7.001 dB at ff_cold | 7.379 dB at ff_cold |
| anode_15 | larger_anodes | 1 x 32 um, Rb 2 x 2 kOhm, Cb 6 units of 30.26 um | 2.810 dB at ss_hot | 2.511 dB at ss_hot |
| anode_15 | added_rb_segments | 1 x 15 um, Rb 8 x 2 kOhm, Cb 6 units of 30.26 um | 0.318 dB at tt | 0.295 dB at ss_hot |
| anode_15 | cb_tenth | 1 x 15 um, Rb 2 x 2 kOhm, Cb 6 units of 9.465 um | 6.637 dB at ff_cold | 6.919 dB at ff_cold |
| anode_25 | larger_anodes | 1 x 33 um, Rb 3 x 2 kOhm, Cb 4 units of 30.26 um | 2.858 dB at ss_hot | 2.631 dB at ss_hot |
| anode_25 | added_rb_segments | 1 x 25 um, Rb 30 x 2 kOhm, Cb 4 units of 30.26 um | 0.402 dB at ff_cold | 0.394 dB at ff_cold |
| anode_25 | cb_tenth | 1 x 25 um, Rb 3 x 2 kOhm, Cb 4 units of 9.465 um | 11.235 dB at ff_cold | 11.698 dB at ff_cold |

one_anode sizes and draws the same networks as the default and gave the same figures. cj_cb_swap printed "1 failed" on every variant. All figures are at VREF = 1.5 V, where each row is worst.

The model's figure is for the network that the fault drew, with ideal Rb and Cb at their corner values. signoff's loss after extraction lies 0.23 dB to 0.33 dB above the model's for larger_anodes and 0.28 dB to 0.46 dB below it for cb_tenth, and we have not run which extracted part makes the difference. signoff's worst expansion for added_rb_segments lies 0.001 dB to 0.023 dB above the model's worst, so the fault's 0.2 dB margin in the model shrinks by at most that much after extraction.

## The clean design on a 28 um anode

With anode_um = 28 the sizer picks one 28 um anode, Rb 3 x 2 kOhm and Cb 4 x 1.85 pF, and predicts 1.973 dB of loss at ss_hot and VREF = 1.5 V. After extraction signoff gives 2.172 dB there, so insertion_loss fails on the clean block and the variant ends SIGNOFF FAIL. signoff then refuses to count cb_tenth and larger_anodes, because their row fails without them, and added_rb_segments is not caught (next section). The sizer keeps no margin for the loss that extraction adds (0.12 dB on the default pick at ff_cold, 0.20 dB here at ss_hot). This is the listed miss `misses:variant_anode_28_loss`, and the design itself is left as it is in this change.

## The Rb fault on a 25 um anode

On one 25 um anode no Rb string misses the expansion row by 0.2 dB. The fault draws its largest string there, thirty 2 kOhm segments, and the model gives 0.394 dB at ff_cold (0.106 dB short of the row). signoff catches it by value at 0.402 dB at ff_cold, but ss_hot stays at 0.502 dB, just above the limit. On one 28 um anode the same string gives 0.503 dB in the model, and signoff found no corner where the row went from pass to fail. These two cases are the listed misses `misses:added_rb_segments_anode_25` and `misses:added_rb_segments_anode_28`.

The expansion levels off as Rb grows because the diode current falls to a few microamperes while the junction capacitance of the large anode stays. `ardent-sizer predict sky130 --anode-um A --rb-ohm R --cb-pf 7.4 --bias-v 1.5 --corner C` on 942acfa, with ideal Rb and Cb, gives:

| anode | Rb | diode current, ff_cold | expansion, ss_hot | expansion, ff_cold |
|---|---|---|---|---|
| 25 um | 6 kOhm | 102 uA | 1.039 dB | 0.827 dB |
| 25 um | 24 kOhm | 27 uA | 0.648 dB | 0.454 dB |
| 25 um | 60 kOhm | 11 uA | 0.529 dB | 0.367 dB |
| 25 um | 100 kOhm | 7 uA | 0.483 dB | 0.341 dB |
| 10 um | 24 kOhm | 25 uA | 0.204 dB | 0.177 dB |
| 10 um | 60 kOhm | 10 uA | 0.112 dB | 0.093 dB |

At 7 uA and -40 C the diode's small-signal resistance is about 4 kOhm (n VT / I with n = 1.36), so its conductance no longer sets the loss. A 25 um anode still has 463 fF of zero-bias area capacitance at tt ("The paper's model and the network sizer", section "Diode cards"), a susceptance of 7 mS at 2.4 GHz and more in forward bias, across the 25 ohm of the two ports. Under drive the anode falls and that capacitance falls with it, so the network still loses less at +10 dBm. On a 10 um anode the same capacitance is 6.25 times smaller and the expansion follows the current down.

A stronger fault on this network would need a second change, such as a smaller anode as well as a longer Rb, so one drawn quantity can't do it. In the review's scratch runs of the model on the 25 um pick, not kept in the project, a second anode, a tenth or three times the Cb, a tenth of the Rb and a tenth of the anode side all left the expansion at ff_cold at 0.48 dB or more. Tying Rb's far end to VSS would remove the bias, but then no current flows in Rb, and the bench command's current-law check (`anode_balance.imbalance`) fails the run before the figure is taken, which is a catch by a missing figure, not by value.
