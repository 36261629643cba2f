# Devices outside the model's range, and the timer capacitor

## Failure
The kit's sg13_lv model cards state a valid range of L from 0.13 to 10 um and
W from 0.15 to 10 um for one finger. The first cut uses longer devices:

| Cell | Devices | W / L |
|---|---|---|
| stage, stage_load, bias | NMOS starvers and diodes | 3.8 um / 100 um, 1.27 um / 100 um |
| stage, stage_load, bias | PMOS starvers and diode | 6 um / 20 um, 2 um / 20 um |
| bias | timer sink, PB boost sink | 0.15 um / 100 um, 3.8 um / 100 um |
| bias | timer MOS capacitor (replaced, see below) | 40 um / 40 um |

The model evaluates them without a message, so their currents, capacitances
and mismatch are extrapolated. The timer capacitor also leaks about 206 nA at
1 V (an operating point of the cell at tt, 27 C), which is far more than the
12 nA that is meant to discharge it, and XMP4 holds it at VDD while EN is low,
so it draws about 0.2 uA in standby.

## Fix
The timer capacitor is now a 25 pF cap_cmim. A bias-only run at tt, 1.0 V,
27 C (schematic, by hand) then releases the bypass 2.0 ms after enable, the
NB line settles at the diode's 0.369 V and the cell draws 91 nA from VDDA.

The long transistors are not changed yet. Each long device is to become a series stack of unit devices
within the range (for example ten 3.8 um / 10 um NMOS for one starver, which
keeps the 380 um2 gate area and its sigma(Vt)), and the timer capacitor a
cap_cmim. The sizes of section 3 of the architecture still hold; only the
drawing of each device changes.
