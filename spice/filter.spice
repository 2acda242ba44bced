* Fifth-order leapfrog filter

.subckt filter VDD VSS INP INN OUTP OUTN VCM EN B0 B1 B2 B3 B4 B0N B1N B2N B3N B4N
+ IB1 IB2 IB3 IB4 IB5

* Every integrator inverts, so a term of opposite sign enters with its wires
* crossed (P to the INP-side virtual ground). Integrator k drives OPk/ONk and
* has virtual grounds VPk (INP) and VNk (INN).

* Integrator 1: input, own loss, integrator 2
XA1 VDD VSS VP1 VN1 OP1 ON1 VCM IB1 opamp
XC1P VN1 OP1 B0 B1 B2 B3 B4 B0N B1N B2N B3N B4N VSS capbank_c1
XC1N VP1 ON1 B0 B1 B2 B3 B4 B0N B1N B2N B3N B4N VSS capbank_c1
XR1IP INP VP1 EN VSS rstring_in
XR1IN INN VN1 EN VSS rstring_in
XR11P OP1 VN1 EN VSS rstring
XR11N ON1 VP1 EN VSS rstring
XR12P OP2 VN1 EN VSS rstring
XR12N ON2 VP1 EN VSS rstring

* Integrator 2: integrators 1 and 3
XA2 VDD VSS VP2 VN2 OP2 ON2 VCM IB2 opamp
XC2P VN2 OP2 B0 B1 B2 B3 B4 B0N B1N B2N B3N B4N VSS capbank_c2
XC2N VP2 ON2 B0 B1 B2 B3 B4 B0N B1N B2N B3N B4N VSS capbank_c2
XR21P OP1 VP2 EN VSS rstring
XR21N ON1 VN2 EN VSS rstring
XR23P OP3 VN2 EN VSS rstring
XR23N ON3 VP2 EN VSS rstring

* Integrator 3: integrators 2 and 4
XA3 VDD VSS VP3 VN3 OP3 ON3 VCM IB3 opamp
XC3P VN3 OP3 B0 B1 B2 B3 B4 B0N B1N B2N B3N B4N VSS capbank_c3
XC3N VP3 ON3 B0 B1 B2 B3 B4 B0N B1N B2N B3N B4N VSS capbank_c3
XR32P OP2 VP3 EN VSS rstring
XR32N ON2 VN3 EN VSS rstring
XR34P OP4 VN3 EN VSS rstring
XR34N ON4 VP3 EN VSS rstring

* Integrator 4: integrators 3 and 5
XA4 VDD VSS VP4 VN4 OP4 ON4 VCM IB4 opamp
XC4P VN4 OP4 B0 B1 B2 B3 B4 B0N B1N B2N B3N B4N VSS capbank_c2
XC4N VP4 ON4 B0 B1 B2 B3 B4 B0N B1N B2N B3N B4N VSS capbank_c2
XR43P OP3 VP4 EN VSS rstring
XR43N ON3 VN4 EN VSS rstring
XR45P OUTP VN4 EN VSS rstring
XR45N OUTN VP4 EN VSS rstring

* Integrator 5: integrator 4, own loss
XA5 VDD VSS VP5 VN5 OUTP OUTN VCM IB5 opamp
XC5P VN5 OUTP B0 B1 B2 B3 B4 B0N B1N B2N B3N B4N VSS capbank_c1
XC5N VP5 OUTN B0 B1 B2 B3 B4 B0N B1N B2N B3N B4N VSS capbank_c1
XR54P OP4 VP5 EN VSS rstring
XR54N ON4 VN5 EN VSS rstring
XR55P OUTP VN5 EN VSS rstring
XR55N OUTN VP5 EN VSS rstring

.ends filter
