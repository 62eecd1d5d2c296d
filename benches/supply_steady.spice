* steady supply, source common mode and adc reference: with en low at time 0,
* the operating point that starts the transient is the settled standby state
vdd vdd 0 {vdd}
vcmin cm_drive 0 {vdd/2}
vadcref adcref 0 {vdd/2}
