Delay trim range and sense
==========================

The first full outputs bench at tt (build/outputs, hand header, I and Q buffers with lane loads and the detector) moved the I-to-Q spacing from 92.86 degrees at trim code 0 to 87.35 degrees at code 31.
That is a range of 5.5 degrees against the 8 degrees wanted, and a higher code gave less delay, because an NMOS gate with its channel on a high bit never inverts.
The trim devices are now PMOS gates on p2 with drain and source on the trim bit and the body on vdd, so a high bit adds capacitance while p2 is low, and the unit width went from 0.3 um to 0.45 um.
A single-buffer run at tt then gave 9.65 ps (8.7 degrees) between code 0 and code 31, with the delay rising with the code.
