# Down-shifter that switched late on a falling input

The first down-shifter was an hv inverter on VDDD followed by an lv inverter. On a falling input its output moved 0.5 ns later than on a rising one at slow_hot.

The hv PMOS of the first inverter had its source at VDDD (1.08 V at slow_hot), so it turned on only once its gate had fallen below VDDD minus its threshold, about 0.4 V. The comparator output falls through a series NMOS stack and spends a long time between mid-rail and 0.4 V.

An hv inverter on VDDA first makes a full-swing complement of the input, which switches at mid-rail on both edges. The inner node is pulled down by an NMOS on the input and pulled up from VDDD by an NMOS gated by the complement. With its gate at VDDA that NMOS passes the full VDDD and never more, so the lv output inverter still sees at most VDDD. The comparator bench prints how far the lv gates rise above VDDD, which is about 25 mV of transient coupling at every corner.
