* ============================================================================
* power_up.inc   supplies, references and quench clock from power-up
* ============================================================================
* Every bench but the rest bench starts the receiver this way: all
* supplies and references ramp from zero in 2 ns under a running clock.

* ----------------------------------------------------------------------------
* Supplies, ramped from zero
* ----------------------------------------------------------------------------
vvcc    vcc  0  pwl(0 0 2n {vdd})
vvdd    vdd  0  pwl(0 0 2n {vdd_logic})

* ----------------------------------------------------------------------------
* References
* ----------------------------------------------------------------------------
* 100 uA at 27 C, proportional to absolute temperature, sourced into IREF
bref    0  iref_src  i = 100u * (temper + 273.15) / 300.15 * min(time / 2n, 1)
viref   iref_src  iref  0
vvref   vref_src  0  pwl(0 0 2n 0.6)
rvref   vref_src  vref  100

* ----------------------------------------------------------------------------
* Quench clock, 0.4 Vpp differential sine from 2 x 50 ohm
* ----------------------------------------------------------------------------
vqckp   qckp_src  0  sin(0  0.1 {fq} 0 0 {qck_phase})
vqckn   qckn_src  0  sin(0 -0.1 {fq} 0 0 {qck_phase})
rqckp   qckp_src  qckp  50
rqckn   qckn_src  qckn  50
