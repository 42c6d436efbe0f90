* ds_top -- Dasher-Step, the whole converter: the only parent level. Benches .include it;
* the leaf blocks come from cells/ (and the controller from its built netlist).
*
*  VIN ─┬ ds_ctrl ─GCLK─► ds_nonoverlap ─PHI1,PHI2─► ds_drivers ─G1..G9,G3B..G5B─► ds_power_stage ─► VOUT
*       │    ▲ BELOW                                   ▲ RANGE
*       └ ds_comparator ◄─ FB ─ ds_divider ◄─ VOUT (RANGE picks the tap)
*            ▲ VREF (+ input)
.subckt ds_top VIN VSS VOUT VREF CLK RST_N RANGE PGOOD
* controller: grant path (reset synchroniser, clock gate) in sg13g2 cells
XCTRL VIN VSS CLK RST_N BELOW GCLK ds_ctrl
* non-overlapping phases from the gated clock; parked in PHI2
XNOV  VIN VSS GCLK PHI1 PHI2 ds_nonoverlap
* gate decode and tapered drivers
XDRV  VIN VSS PHI1 PHI2 RANGE G1 G2 G3 G4 G5 G6 G7 G8 G9 G3B G4B G5B ds_drivers
* nine switches, CF1, CF2, COUT
XPWR  VIN VOUT VSS G1 G2 G3 G4 G5 G6 G7 G8 G9 G3B G4B G5B ds_power_stage
* compensated feedback divider with a tap for each range
XDIV  VIN VSS VOUT RANGE FB ds_divider
* clocked comparator: BELOW = FB < VREF, decided at the CLK falling edge
XCMP  VIN VSS CLK VREF FB BELOW ds_comparator
* PGOOD is the controller's third step; until then it is held low by a kit tie cell
XPG   PGOOD VIN VSS sg13g2_tielo
* Wire estimates until extraction: PHI1/PHI2 across the driver row (~200 um of Metal2, 30 fF),
* GCLK and BELOW (~150 um, 20 fF), FB from the divider to the comparator (~100 um, 15 fF).
CWP1 PHI1 VSS 30f
CWP2 PHI2 VSS 30f
CWGC GCLK VSS 20f
CWBL BELOW VSS 20f
CWFB FB VSS 15f
.ends ds_top
