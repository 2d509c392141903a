# lwt_dac7: the tune-current DAC

lwt_dac7 is a 7-bit binary-weighted nfet current DAC with one always-on
unit, so it sinks (code + 1) units of 0.4 uA from idac: 0.4 uA at code 0
and 51.2 uA at code 127. One unit is an nfet_01v8 W=1 L=14 mirror device
with a cascode whose gate is tied to the mirror gate (iunit). The cascode
is a wide, short nfet_01v8_lvt in weak inversion, so the unit's V_DS is
V_GS(unit) - V_GS(cascode) and is the same in the reference and in every
output, whatever the idac level. A weight of 2^k units is one instance of
each device with m = mult = 2^k, so that the kit scales its mismatch draw
to the weight's units, with one draw a weight. The switch sits above the
cascode, so an on switch's drop does not reach the mirror.

## Sizes

Every figure below comes from `python3 sizing/dac_bias.py` (operating
points of small test structures at tt, slow_cold and fast_hot on the kit's
models, schematic), quoted by its block name.

- Unit, W=1 L=14 (14 um2) at 0.4 uA. IC is 4.7-7.1 and gm/Id at most
  8.9 /V (slow_cold), so sigma(dVt) is 0.90 mV and sigma(I) 0.80% per unit,
  within the 1% budget. L=10 would give 1.13%, and L=20 costs 45% more gate
  per unit [dac unit]. V_GS is 0.73-0.81 V, which is the iunit pin's level.
- Reference, 50 units. The gate line's charge, about 16 pF times 0.8 V,
  comes in 0.6-0.7 us at 20 uA, and its tau is C_line/(50 gm) = 93-104 ns
  [dac line]. The reference's mismatch is 0.80%/sqrt(50), a common
  full-scale error of 0.11%.
- Cascode, lvt W/L 8 at 0.4 uA in weak inversion. The unit keeps V_DS
  0.26-0.31 V, about 0.07 V above its vdsat, and an output complies down to
  0.30-0.37 V, while idac stays at 0.46 V or more [dac cascode, headroom].
- Switch, nfet_01v8 W=1 L=0.5 per unit, gate at vdd when on. The 64-unit
  switch drops 1.1-1.3 mV at 25.6 uA. L=0.5 rather than the minimum holds
  the leakage of the 127 off units at code 0 to 0.22% of a unit at fast_hot
  [dac switch].

## Start-up

The gate line carries 50 + 128 units and lwt_bias's 5-unit detector, about
16 pF. With the 50-unit reference fed 20 uA, the line's time constant is
about 0.1 us [dac line]. While vdd ramps, lwt_bias also kicks the line up
until the units carry 7-26% of their current. The first cut fed a one-unit
diode 0.2 uA on W=1 L=20 units and took about 80 us to charge
(doc/notes/bias-startup.md).
