* Schematic ports for the finger merge tests
.subckt opamp VDD VSS INP INN OUTP OUTN
.ends opamp
