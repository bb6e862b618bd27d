* VTH, OUT, CTH and VDDA as sources for the vth bench's measure; VTH_* set per case
vvdda VDDA 0 1.2
vout OUT 0 pwl(0 0.24 129n 0.24 130n 0.25 1480n 0.25)
vth VTH 0 pwl(0 {vbase} 400n {vbase} 500n {vbase+wdev} 600n {vbase} 1180n {vbase} 1200n {vbase+cdev}
+ 1220n {vbase} 1460n {vbase} 1465n {vbase+rep} 1480n {vbase+rep})
vcth CTH 0 pwl(0 1.2 {tfall} 1.2 {tfall+0.1n} 0 1480n 0)
