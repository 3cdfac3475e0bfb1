# The extracted code_bank had a floating substrate

Symptom: the extracted code_bank netlist of `signoff run signoff/code_bank.toml` held a net
named untied_substrate, joined to IBANK, ICODE, IFIX, VSS and the code pins only through
wire capacitances, with no resistor to any supply.

Cause: the bank holds PMOS devices alone, so nothing in it tied the substrate, and Magic
left it as a node of its own. A node held only by capacitors has no DC path, which leaves
the operating point to gmin.

Fix: code_bank starts with a substrate tie on VSS. VSS was already a port, because the base
and fixed switches have their gates on it.
