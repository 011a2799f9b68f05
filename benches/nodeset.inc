* start-up sequence settled, as it stands once RUN is high; the DC solver needs the hint,
* because the sequence's timing capacitors leave its logic without a preferred state
.nodeset v(xdut.run)={vdd} v(xdut.xctrl.run_b)=0 v(xdut.xservo.runb)=0
.nodeset v(xdut.xctrl.bias_low)=0 v(xdut.xctrl.bias_up)={vdd} v(xdut.xctrl.settle)={vdd}
.nodeset v(xdut.xctrl.bias_wait)=0 v(xdut.xctrl.bias_ok)={vdd} v(xdut.xctrl.ramp)={vdd}
