* pocketbridgeamp with its routed control logic as XSPICE gates: the same analog blocks in transistors,
* and ccia_ctrl_gates, written from the same routed netlist as ccia_ctrl, in place of the standard
* cells, which take about half the CPU time of a whole-IP transient. The long transient benches
* hold it; the top bench holds the standard cells (power and start-up), and the ctrl bench runs both
* views side by side (row ctrl_gate_view).
.subckt pocketbridgeamp_gates inp inn outp outn clk range mid rrl rst_n ibias vdd vss
Xanalog inp inn outp outn clk settle hi lo freeze clear ibias vdd vss pocketbridgeamp_analog
Xctrl clk rst_n range mid rrl settle hi lo freeze clear vdd vss ccia_ctrl_gates
.ends pocketbridgeamp_gates
