# d_cosim stalls on a logic port wider than 32 bits

**Seen.** The first wrapper of phase_ctrl for the whole-circuit run had one input vector and one 66-bit output vector, the layout that the Verilator shim needs. Before it went into the bench, a small deck with an Icarus module of a 3-bit input and a 66-bit output was run through d_cosim in ngspice 45, and it never finished a 30 ns transient (stopped by a 60 s time-out, with no message). The same module with a 32-bit output ran in under a second, and with 33 bits it stalled again.

**Cause.** The Icarus shim (`ivlng.so`, `ivlng.vpi`) keeps each port's value as one 32-bit word and shifts a mask by the port's width, so a wider port is never handed over. Within a port the first node of the A device is the most significant bit.

**Fix.** `tb/phase_ctrl_cosim.sv` keeps one 9-bit input vector ({clk, rst_n, load, code[5:0]}) and puts the selects out on three ports in a fixed order: i_sel[31:0], q_sel[31:0] and {i_neg, q_neg}. Icarus keeps the declared order of the ports, which the Verilator shim would not. `benches/vps_cosim.spice` lists each port's nodes from its most significant bit.
