Energy of three circuits that a hand calculation gives

* CHARGING
* 1.2 V into 10 fF from 0 V through 10 kohm: C V^2 = 14.4 fJ from the source, half in the resistor
VCHARGE a 0 1.2
RCHARGE a c 10k
CCHARGE c 0 10f ic=0

* SINUSOID
* between 0 and 1.2 V at 250 MHz into 10 kohm and 10 fF in series
VCLOCK k 0 sin(0.6 0.6 250e6 0 0 -90)
RCLOCK k m 10k
CCLOCK m 0 10f ic=0

* SINK
* 1.2 V to 0.4 V through 10 kohm, 80 uA
VHIGH h 0 1.2
RSINK h l 10k
VLOW l 0 0.4
