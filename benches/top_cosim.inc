* ds_top with rtl/ds_ctrl.sv through d_cosim (Verilator) in place of the gate-level ds_ctrl, for
* the runs whose figures don't depend on the controller's own supply current;
* tests/test_benches.py holds every other line equal to ds_top's

* bridges: 10 ps, so the 1 ns analog edges carry the timing; levels from the rail (vrail). The
* bench names the library (.model ds_ctrl_vl), since its path holds $ROOT
.model ds_adcb adc_bridge(in_low={0.5*vrail-0.001} in_high={0.5*vrail+0.001} rise_delay=10p fall_delay=10p)
.model ds_dacb dac_bridge(out_low=0 out_high={vrail} out_undef={0.5*vrail} t_rise=50p t_fall=50p)

.subckt ds_top_cosim VIN VSS VOUT VREF CLK RST_N RANGE1 RANGE0 PGOOD
* controller: din = {below, rst_n, clk}, dout = {cmpclk, pgood, gclk}, real buffers drive the outputs
ACTIN [BELOW RST_N CLK] [D_BELOW D_RST_N D_CLK] ds_adcb
ACTRL [D_BELOW D_RST_N D_CLK] [D_CMPCLK D_PGOOD D_GCLK] ds_ctrl_vl
ACOUT [D_CMPCLK D_PGOOD D_GCLK] [CMPCLK_A PGOOD_A GCLK_A] ds_dacb
XGBUF GCLK GCLK_A VIN VSS sg13g2_buf_1
XPBUF PGOOD PGOOD_A VIN VSS sg13g2_buf_1
XCBUF CMPCLK CMPCLK_A VIN VSS sg13g2_buf_1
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
.ends ds_top_cosim
