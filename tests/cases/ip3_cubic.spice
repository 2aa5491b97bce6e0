* stand-in LNA for the ip3 deck's test: 50 ohm in, and an output that is a memoryless cubic of v(RFIN), not a design
* With a1 = 4 and a3 = -160 the input-referred IP3 amplitude at RFIN is sqrt(4/3 a1 / |a3|) = 0.1826 V.
* The cube is written as a product, because ngspice's ^ and ** take the magnitude of a negative base.

.subckt lna RFIN RFOUT VDD VSS a1=4 a3=-160
RIN RFIN VSS 50
BCUBIC DRIVE VSS v = {a1} * v(RFIN, VSS) + {a3} * v(RFIN, VSS) * v(RFIN, VSS) * v(RFIN, VSS)
ROUT DRIVE RFOUT 1
RSUPPLY VDD VSS 10k
.ends lna
