* PHI1 and PHI2 as ds_nonoverlap makes them, for benches of the drawn blocks without it:
* 0.3 ns edges, 1.5 ns apart, through 100 ohm; PHI1 from tph for 47 ns, every tper
VPH1 ph1s 0 pulse(0 {vdd} {tph} 0.3n 0.3n 47n {tper})
RPH1 ph1s phi1 100
VPH2 ph2s 0 pulse({vdd} 0 {tph - 1.8n} 0.3n 0.3n 50.3n {tper})
RPH2 ph2s phi2 100
