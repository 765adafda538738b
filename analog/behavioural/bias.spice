* ==============================================================================
* bias.spice  Behavioural bias block
* ==============================================================================

.subckt bias en ivco idiv icp vmid vdd vss
gvco    vdd  ivco  en  vss  55.6u
gdiv    vdd  idiv  en  vss  55.6u
gcp     vdd  icp   en  vss  5.56u
rleakv  ivco  vss   10meg
rleakd  idiv  vss   10meg
rleakc  icp   vss   10meg
rmida   vdd   vmid  100k
rmidb   vmid  vss   100k
.ends bias
