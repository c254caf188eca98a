Delay trim devices wired as switches
====================================

The first single-buffer run at tt (hand header, one out_buffer with its lane loads, 40 ns) left both outputs stuck, with p2 never reaching the trip point of the third inverter.
The trim devices had been written with the signal on the drain and the trim bit on the gate and source, so a high trim bit turned the device on and tied p2 to the bit through 1 k.
The pins were reordered so that p2 drives the gate and the trim bit sits on drain and source, which makes each device a switched gate capacitance as intended.
