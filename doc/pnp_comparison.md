# Diode card against the vertical PNP card

The SKY130 network places one 10 um square p+/n-well diode (sky130_fd_pr__diode_pd2nw_05v5, area = 100, perim = 40) in shunt at the anode A, between Cb1 and Cb2 (7.4 pF each), and feeds it from BIAS through Rb = 4 kOhm. At VREF = 1.5 V the diode carries about 0.17 mA. As the drive rises it rectifies, A falls and the network loses less, so the gain expands.

The forward-biased p+ anode is also the emitter of the vertical PNP formed with the n-well (base) and the p-substrate (collector), as row B2 of the design review notes. The kit describes this junction twice, and the two cards disagree at 2.4 GHz. The pd2nw_05v5 card has no transit time, while sky130_fd_pr__pnp_05v5_W3p40L3p40 carries tf = 615 ps (and rc = 100 ohm) in its model. Sign-off stays on pd2nw_05v5, which the specification names. This note keeps the difference as a model uncertainty on the insertion-loss and gain-expansion rows.

## What a difference would mean

This section was written before any run of the study.

The loss is set by the admittance that the junction places at A, against the 39 mS that the two 50 ohm ports give there through Cb. The pd2nw card adds the junction conductance (I / (n Vt), about 5 mS at 0.17 mA with n = 1.36) and a junction capacitance of about 0.15 pF (2 mS). The pnp card adds a diffusion capacitance tf x I / Vt, about 4 pF at 0.17 mA. At 2.4 GHz its susceptance is 2 pi f tf = 9.3 times the junction conductance, about 60 mS. From this admittance alone we expect, by hand:

| row | pd2nw card | pnp card |
|---|---|---|
| insertion loss, VREF = 1.5 V | about 1.3 dB | about 7 dB |
| insertion loss, VREF = 0.9 V | below 1 dB | near 2 dB |
| gain expansion | as signed off | larger by most of the extra loss |
| phase deviation | near 0 degrees | positive, several degrees |

If the real device behaves like the pnp card, the rows move as follows.

- Insertion loss rises, and it is the row at risk. At VREF = 1.5 V it would fail the 2 dB limit by several dB. At VREF = 0.9 V the diode carries about a quarter of the current, so the diffusion capacitance and the rise are smaller, and the row is marginal there.
- Gain expansion grows. The card holds the diffusion charge quasi-static, so it follows the current and its susceptance falls with the drive exactly as the conductance does. At +10 dBm both cards leave A lightly loaded and the gains come close, while at -20 dBm the pnp card loses several dB more. The 0.5 dB row is not at risk, but the network would expand far more than it is sized for, which is a mismatch to the amplifier rather than a failed row.
- Phase deviation turns positive by several degrees, because the capacitive part of the shunt admittance falls with the drive and the output phase advances. The stretch row (at most -2 degrees) moves further out of reach.
- Substrate resistance in the collector should barely move the small-signal loss, because with the base at VSS the emitter admittance is set by the base-emitter junction and its charge. Under drive the collector current raises the collector above the n-well and can forward-bias the base-collector junction at the current peaks. We do not predict which way this moves the expansion.

The pnp card with tf = 0 isolates the transit time. It should land close to the pd2nw card, with the difference set by the ideality (nf = 1 against n = 1.36) and the base resistance.
