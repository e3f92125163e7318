# VCM clamped above VDDA during the supply ramp

The first settling bench ramped VDDA over 20 ns with the references already applied. Its stage-1 residues came out 10% low and the OTA output common mode drifted from 1.64 V to 1.0 V. VCM had started near 0.75 V and was still only 1.16 V after 2.8 us.

While VDDA is below VCM, the drains of the PMOS reset and CMFB switches that sit on VCM are forward biased into their wells, so the operating point at the start of the ramp clamps VCM about a diode above VDDA. The ladder then recharged its tap capacitors (100 pF each at the time) through about 12.6 kohm, with a slowest time constant of about 3.6 us, so VCM needed some 30 us to come within 0.1 mV. The taps now carry 10 pF each, which cuts that recovery tenfold.

The block benches now start the five decoupled taps at their settled values with .ic and ramp the supplies in 2 ns, which leaves VCM within 6 mV of 1.5 V at every corner. This is a bench measure and not a fix. On the chip, you must allow for the ladder's recovery after power-up, or after any event that pulls VDDA below VCM, before the first conversion is used. A start-up switch that ties VCM to the ladder's ends for a few microseconds would shorten it further. The converter bench ramps VDDA over 200 ns with the references present, so its VCM will start low in the same way.
