* cold start: the supply, the source common mode and the adc reference ramp up
* with every node at 0 V (tran ... uic), and the deck raises en after them
vdd vdd 0 pwl(0 0 100n {vdd})
vcmin cm_drive 0 pwl(0 0 100n {vdd/2})
vadcref adcref 0 pwl(0 0 100n {vdd/2})
