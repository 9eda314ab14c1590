# Ringing on the bias probe current

The IB probe in bench/bias_start.sp is a unit nfet whose drain is held at vbn by a controlled source, so that it copies the vbn diode exactly. With the default trapezoidal integration and a 50 ns maximum step the probe current toggled between two levels about 1.3 % apart (ss_cold at 1.1 V), while every node voltage was steady. The settling measure then saw the current leave the 2 % band until the time step changed at 200 us and reported 189 us.

This is the trapezoidal rule ringing on the capacitive currents of the probe, not a circuit oscillation. The bench now uses Gear integration and the same case reads 14.2 us.
