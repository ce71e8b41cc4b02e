* Stand-in sg13g2_buf_4, output switched through set resistances

* Switch the output to VDD through r_up and to VSS through r_down. The 50% delay into a total
* capacitance C is then ln 2 times R C, and every rising edge draws C VDD from the VDD pin.
* Parameters are written bare, because ngspice pastes a braced expression into a B source
* without parentheses.
.subckt sg13g2_buf_4 X A VDD VSS
Cin A VSS {c_in}
Cout X VSS {c_out}
Bup VDD X i = (0.5 + 0.5*tanh((v(A, VSS) - v(VDD, VSS)/2)/1m))*v(VDD, X)/r_up
Bdown X VSS i = (0.5 - 0.5*tanh((v(A, VSS) - v(VDD, VSS)/2)/1m))*v(X, VSS)/r_down
Bleak VDD VSS i = i_low + (i_high - i_low)*(0.5 + 0.5*tanh((v(A, VSS) - v(VDD, VSS)/2)/1m))
.ends
