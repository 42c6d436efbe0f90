* ds_top: Dasher-Step, the whole converter
.subckt ds_top VIN VSS VOUT VREF CLK RST_N RANGE1 RANGE0 PGOOD
XCTRL VIN VSS CLK RST_N BELOW GCLK PGOOD CMPCLK ds_ctrl
XNOV  VIN VSS GCLK PHI1 PHI2 ds_nonoverlap
XDRV  VIN VSS PHI1 PHI2 RANGE1 RANGE0 G1 G2 G3 G4 G5 G6 G7 G8 G9 G3B G4B G5B G9T ds_drivers
XPWR  VIN VOUT VSS G1 G2 G3 G4 G5 G6 G7 G8 G9 G3B G4B G5B G9T ds_power_stage
XDIV  VIN VSS VOUT RANGE1 RANGE0 FB ds_divider
XCMP  VIN VSS CMPCLK VREF FB BELOW ds_comparator

* wire estimates for the nets that no drawn cell holds
CWP1 PHI1 VSS 30f                    ; 200 um of Metal2 across the driver row
CWP2 PHI2 VSS 30f                    ; as PHI1
CWGC GCLK VSS 20f                    ; 150 um of Metal2
CWBL BELOW VSS 20f                   ; 150 um of Metal2
CWCC CMPCLK VSS 20f                  ; 150 um of Metal2 to the comparator
CWFB FB VSS 15f                      ; 100 um from the divider to the comparator
CWPG PGOOD VSS 20f                   ; 150 um of Metal2 to the pin
* gate lines from the drivers' edge to the abutting switch row, 30 um of Metal2 each
CWG1 G1 VSS 5f
CWG2 G2 VSS 5f
CWG3 G3 VSS 5f
CWG4 G4 VSS 5f
CWG5 G5 VSS 5f
CWG6 G6 VSS 5f
CWG7 G7 VSS 5f
CWG8 G8 VSS 5f
CWG9 G9 VSS 5f
CWG3B G3B VSS 5f
CWG4B G4B VSS 5f
CWG5B G5B VSS 5f
CWG9T G9T VSS 10f                    ; 60 um of Metal2 along the switch row to the bootstrap
.ends ds_top
