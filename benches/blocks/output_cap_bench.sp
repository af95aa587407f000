* output capacitor bench
xcap out 0 output_cap
iramp 0 out pwl(0 0 10p 1m 1n 1m)
.ic v(out)=0
.save v(out)
.option method=gear reltol=1e-3
.tran 1p 1n uic
.control
run
meas tran v1 find v(out) at=0.2n
meas tran v2 find v(out) at=0.8n
let cout = 1m*0.6n/(v2-v1)*1e12
echo "cout_pf = $&cout"
.endc
