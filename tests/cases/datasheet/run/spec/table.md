| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| largest deviation of the ramp from its best-fit line over the 1.0 V swing | at most 0.1 | 0.0312 | % of swing | tt sample 2 | 0.0298 | 0.0312 | met |
| mean supply current at 3.3 V, bias input included | at most 150 | 121.5 | uA | tt vdd=3.3 sample 2 | 117.9 | 121.5 | met |
| largest collector-emitter voltage of any HBT | at most 1.5 | 1.0003 | V | tt sample 2 | 0.69 | 1.0003 | met |
| largest reverse base-emitter voltage of any HBT; the kit's smallest BVEBO is 1.0 V | at most 1 | 0.9033 | V | tt sample 2 | 0.88 | 0.9033 | met |
| area of the whole cell, 0.03 mm2 | at most 30000 | 20748 | um2 | the bounding box of vtc | 20748 | 20748 | met |
| below the kit's smallest BVCEO of 1.4 V | at most 1.35 | 1.0207 | V | ss_hot | 0.6403 | 1.0207 | met (stretch) |
| ramp nonlinearity at every corner | at most 0.1 | 0.037723 | % of swing | ss_hot | 0.030111 | 0.037723 | met |
| ramp window at every corner | at most 250 | 223.86 | ns | ss_hot | 177.9 | 223.86 | met |
| input-referred noise at the crossing at every corner | at most 1 | 0.56426 | mV rms | tt | 0.48514 | 0.56426 | met |
| comparator delay spread over the input range at every corner | at most 0.5 | 0.16341 | ns | ss_hot | 0.13952 | 0.16341 | met |
| RST falling to OUT rising at VIN = B at every corner | at most 400 | 264.1 | ns | ss_hot | 228.56 | 264.1 | met |
| largest deviation of RST-to-OUT from its best-fit line against VIN over nine levels, as a voltage | at most 0.1 | 0.073623 | % of swing | ff_cold | 0.014572 | 0.073623 | met |
| supply current at 3.3 V at every corner | at most 150 | 120.11 | uA | ff_cold vdd=3.3 | 117.37 | 120.11 | met |
| largest HBT VCE at every corner | at most 1.5 | 1.0207 | V | ss_hot | 0.6403 | 1.0207 | met |
| largest reverse HBT VBE at every corner | at most 1 | 0.9583 | V | ff_cold | 0.6403 | 0.9583 | met |
| smallest VCE of the pair while RAMP crosses the window | at least 0.4 | 0.5575 | V | ff_cold | 0.5575 | 0.58668 | met |
| OUT rises once in each of five conversions | at least 5, at most 5 | 5 | edges | tt | 5 | 5 | met |
