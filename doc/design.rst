=================
Lemqa design note
=================

1. Devices at the corners
=========================

The headroom of every stack rests on the npn13G2 base-emitter voltage and on
the thresholds of the two MOS families. They were measured on single devices
with ``signoff sim bench/blocks/devices.toml devices --corner CORNER``
(schematic, kit models at each corner of the locked limits). The HBT is one
npn13G2 of Nx = 1, fed its emitter current with the collector at VCC. The
thresholds are constant-current values at 100 nA x W/L and 0.6 V drain
voltage (sg13_hv_nmos 10/0.45 um, sg13_lv_nmos 10/0.13 um).

.. list-table::
   :header-rows: 1

   * - Corner
     - Vbe at 0.25 mA (V)
     - Vbe at 0.5 mA (V)
     - Vbe at 1 mA (V)
     - hv nMOS Vth (V)
     - lv nMOS Vth (V)
   * - tt, 27 C
     - 0.843
     - 0.856
     - 0.870
     - 0.604
     - 0.360
   * - ss_cold, -40 C
     - 0.910
     - 0.922
     - 0.934
     - 0.720
     - 0.468
   * - ss_hot, 85 C
     - 0.783
     - 0.804
     - 0.838
     - 0.627
     - 0.375
   * - ff_cold, -40 C
     - 0.916
     - 0.925
     - 0.939
     - 0.579
     - 0.355

The plan assumed a Vbe near 0.95 V and an hv threshold near 0.7 V at ss_cold.
The measured Vbe is 20 to 40 mV lower at the current densities used, and the
hv threshold is 20 mV higher.

2. Headroom
===========

The stacks are recomputed below at ss_cold (VCC = 1.42 V, -40 C), the corner
with the least headroom, with the values of section 1.

.. list-table::
   :header-rows: 1

   * - Stack
     - Levels at ss_cold
     - Consequence
   * - Pair over the tail DAC
     - Bases at VCC - 0.2 V = 1.22 V, Vbe about 0.92 V, so the emitters sit
       near 0.30 V. About 0.27 V remains under the degeneration for the
       steering switch and a DAC unit.
     - DAC units run at a small overdrive in long devices; the switch gate
       swings to the VCC rail, which leaves the switch 0.7 V of overdrive
       over its 0.72 V threshold.
   * - Injection cascode
     - lv nMOS gate at VCC = 1.42 V with a 0.47 V threshold puts the source,
       and so the npn13G2 collector, near 0.85 V. The npn13G2 base sits near
       0.92 V above a small tail drop.
     - The HBT runs near 0.6 V collector-emitter, out of saturation.
   * - Limiter
     - Bases near 1.27 V, emitters near 0.35 V.
     - lv nMOS tails keep 0.2 V or more of drain voltage.
   * - Output buffer
     - Tank at VCC, emitters near 1.42 - 0.92 = 0.50 V.
     - rppd sinks, which work at any emitter level; the detector is AC-coupled
       with its own bias.
