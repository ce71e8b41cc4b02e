* Stand-in sg13g2_dlhq_1, a storage node that follows D while GATE is high, Q switched through set resistances

* qint follows D within 0.1 ps while GATE is above half of VDD, and in hold it is held by a pair of
* inverters with qint_b. Q is pulled to VDD through r_up while qint is high and to VSS through
* r_down while it is low, so that the 50% delay into a total capacitance C is ln 2 R C. An inner
* clock node gate_b, switched from GATE through 1 kohm into c_clock, draws c_clock VDD from VDD on
* every falling GATE. The leakage from VDD to VSS is i_d1 or i_d0 with GATE high, by D, and i_q1 or
* i_q0 with GATE low, by qint.
* Parameters are written bare, because ngspice pastes a braced expression into a B source
* without parentheses.
.subckt sg13g2_dlhq_1 Q D GATE VDD VSS
Cd D VSS 2f
Cgate GATE VSS 2f
Cq qint VSS 1f
Cqb qint_b VSS 1f
Bq VSS qint i = 10m*((0.5 + 0.5*tanh((v(GATE, VSS) - v(VDD, VSS)/2)/1m))*(v(D, VSS) - v(qint, VSS)) + (0.5 - 0.5*tanh((v(GATE, VSS) - v(VDD, VSS)/2)/1m))*(v(VDD, VSS)*(0.5 - 0.5*tanh((v(qint_b, VSS) - v(VDD, VSS)/2)/20m)) - v(qint, VSS)))
Bqb VSS qint_b i = 10m*(v(VDD, VSS)*(0.5 - 0.5*tanh((v(qint, VSS) - v(VDD, VSS)/2)/20m)) - v(qint_b, VSS))
Cout Q VSS {c_out}
Bup VDD Q i = (0.5 + 0.5*tanh((v(qint, VSS) - v(VDD, VSS)/2)/1m))*v(VDD, Q)/r_up
Bdown Q VSS i = (0.5 - 0.5*tanh((v(qint, VSS) - v(VDD, VSS)/2)/1m))*v(Q, VSS)/r_down
Cclock gate_b VSS {c_clock}
Bclock_up VDD gate_b i = (0.5 - 0.5*tanh((v(GATE, VSS) - v(VDD, VSS)/2)/1m))*v(VDD, gate_b)/1k
Bclock_down gate_b VSS i = (0.5 + 0.5*tanh((v(GATE, VSS) - v(VDD, VSS)/2)/1m))*v(gate_b, VSS)/1k
Bleak VDD VSS i = (0.5 + 0.5*tanh((v(GATE, VSS) - v(VDD, VSS)/2)/1m))*(i_d0 + (i_d1 - i_d0)*(0.5 + 0.5*tanh((v(D, VSS) - v(VDD, VSS)/2)/1m))) + (0.5 - 0.5*tanh((v(GATE, VSS) - v(VDD, VSS)/2)/1m))*(i_q0 + (i_q1 - i_q0)*(0.5 + 0.5*tanh((v(qint, VSS) - v(VDD, VSS)/2)/1m)))
.ends
