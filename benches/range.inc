* feedback range
* rng 0: 20 kohm, 1: 10 kohm, 2: 40 kohm; ifs its full-scale column step
.param rng=0
.param ifs={rng==1 ? 40u : (rng==2 ? 9u : 20u)}
vrng0 range0 0 {vdd*(rng==1)}
vrng1 range1 0 {vdd*(rng==2)}
