* Fifth-order leapfrog filter

.subckt filter VDD VSS INP INN OUTP OUTN VCM S1 S2 S3 B0 B1 B2 B3 B4 B0N B1N B2N B3N B4N
+ LOW L0 L1 L2 L3 L4 LOWN L0N L1N L2N L3N L4N IB1 IB2 IB3 IB4 IB5

* Every integrator inverts, so a term of opposite sign enters with its wires
* crossed (P to the INP-side virtual ground). Integrator k drives OPk/ONk and
* has virtual grounds VPk (INP) and VNk (INN).

* Floorplan estimate for the wire loads: the five integrators stand in a row
* at a pitch of about 250 um, each op-amp between its two banks, and every
* string sits at the virtual ground that it feeds, so the long runs belong to
* the driving outputs. Wires are 0.5 um Metal2 or Metal3 at about 0.1 fF/um
* (the kit's extraction figures give 18 aF/um2 of area and 35 aF/um of fringe
* per edge on Metal2, with one neighbour at twice the minimum space).

* Integrator 1: input, own loss, integrator 2
XA1 VDD VSS VP1 VN1 OP1 ON1 VCM IB1 opamp
XC1P VN1 OP1 B0 B1 B2 B3 B4 B0N B1N B2N B3N B4N VSS capbank_c1
XS1P VN1 OP1 LOW L0 L1 L2 L3 L4 LOWN L0N L1N L2N L3N L4N VSS capsection_c1
XC1N VP1 ON1 B0 B1 B2 B3 B4 B0N B1N B2N B3N B4N VSS capbank_c1
XS1N VP1 ON1 LOW L0 L1 L2 L3 L4 LOWN L0N L1N L2N L3N L4N VSS capsection_c1
XR1IP INP VP1 S1 S2 S3 VSS rstring_in
XR1IN INN VN1 S1 S2 S3 VSS rstring_in
XR11P OP1 VN1 S1 S2 S3 VSS rstring
XR11N ON1 VP1 S1 S2 S3 VSS rstring
XR12P OP2 VN1 S1 S2 S3 VSS rstring
XR12N ON2 VP1 S1 S2 S3 VSS rstring

* Wire loads, 200 um at the virtual grounds and 400 um at the outputs
XWV1P VP1 VSS cparasitic C=20f
XWV1N VN1 VSS cparasitic C=20f
XWO1P OP1 VSS cparasitic C=40f
XWO1N ON1 VSS cparasitic C=40f

* Integrator 2: integrators 1 and 3
XA2 VDD VSS VP2 VN2 OP2 ON2 VCM IB2 opamp
XC2P VN2 OP2 B0 B1 B2 B3 B4 B0N B1N B2N B3N B4N VSS capbank_c2
XS2P VN2 OP2 LOW L0 L1 L2 L3 L4 LOWN L0N L1N L2N L3N L4N VSS capsection_c2
XC2N VP2 ON2 B0 B1 B2 B3 B4 B0N B1N B2N B3N B4N VSS capbank_c2
XS2N VP2 ON2 LOW L0 L1 L2 L3 L4 LOWN L0N L1N L2N L3N L4N VSS capsection_c2
XR21P OP1 VP2 S1 S2 S3 VSS rstring
XR21N ON1 VN2 S1 S2 S3 VSS rstring
XR23P OP3 VN2 S1 S2 S3 VSS rstring
XR23N ON3 VP2 S1 S2 S3 VSS rstring

* Wire loads, 200 um at the virtual grounds and 600 um at the outputs
XWV2P VP2 VSS cparasitic C=20f
XWV2N VN2 VSS cparasitic C=20f
XWO2P OP2 VSS cparasitic C=60f
XWO2N ON2 VSS cparasitic C=60f

* Integrator 3: integrators 2 and 4
XA3 VDD VSS VP3 VN3 OP3 ON3 VCM IB3 opamp
XC3P VN3 OP3 B0 B1 B2 B3 B4 B0N B1N B2N B3N B4N VSS capbank_c3
XS3P VN3 OP3 LOW L0 L1 L2 L3 L4 LOWN L0N L1N L2N L3N L4N VSS capsection_c3
XC3N VP3 ON3 B0 B1 B2 B3 B4 B0N B1N B2N B3N B4N VSS capbank_c3
XS3N VP3 ON3 LOW L0 L1 L2 L3 L4 LOWN L0N L1N L2N L3N L4N VSS capsection_c3
XR32P OP2 VP3 S1 S2 S3 VSS rstring
XR32N ON2 VN3 S1 S2 S3 VSS rstring
XR34P OP4 VN3 S1 S2 S3 VSS rstring
XR34N ON4 VP3 S1 S2 S3 VSS rstring

* Wire loads, 200 um at the virtual grounds and 600 um at the outputs
XWV3P VP3 VSS cparasitic C=20f
XWV3N VN3 VSS cparasitic C=20f
XWO3P OP3 VSS cparasitic C=60f
XWO3N ON3 VSS cparasitic C=60f

* Integrator 4: integrators 3 and 5
XA4 VDD VSS VP4 VN4 OP4 ON4 VCM IB4 opamp
XC4P VN4 OP4 B0 B1 B2 B3 B4 B0N B1N B2N B3N B4N VSS capbank_c2
XS4P VN4 OP4 LOW L0 L1 L2 L3 L4 LOWN L0N L1N L2N L3N L4N VSS capsection_c2
XC4N VP4 ON4 B0 B1 B2 B3 B4 B0N B1N B2N B3N B4N VSS capbank_c2
XS4N VP4 ON4 LOW L0 L1 L2 L3 L4 LOWN L0N L1N L2N L3N L4N VSS capsection_c2
XR43P OP3 VP4 S1 S2 S3 VSS rstring
XR43N ON3 VN4 S1 S2 S3 VSS rstring
XR45P OUTP VN4 S1 S2 S3 VSS rstring
XR45N OUTN VP4 S1 S2 S3 VSS rstring

* Wire loads, 200 um at the virtual grounds and 600 um at the outputs
XWV4P VP4 VSS cparasitic C=20f
XWV4N VN4 VSS cparasitic C=20f
XWO4P OP4 VSS cparasitic C=60f
XWO4N ON4 VSS cparasitic C=60f

* Integrator 5: integrator 4, own loss
XA5 VDD VSS VP5 VN5 OUTP OUTN VCM IB5 opamp
XC5P VN5 OUTP B0 B1 B2 B3 B4 B0N B1N B2N B3N B4N VSS capbank_c1
XS5P VN5 OUTP LOW L0 L1 L2 L3 L4 LOWN L0N L1N L2N L3N L4N VSS capsection_c1
XC5N VP5 OUTN B0 B1 B2 B3 B4 B0N B1N B2N B3N B4N VSS capbank_c1
XS5N VP5 OUTN LOW L0 L1 L2 L3 L4 LOWN L0N L1N L2N L3N L4N VSS capsection_c1
XR54P OP4 VP5 S1 S2 S3 VSS rstring
XR54N ON4 VN5 S1 S2 S3 VSS rstring
XR55P OUTP VN5 S1 S2 S3 VSS rstring
XR55N OUTN VP5 S1 S2 S3 VSS rstring

* Wire loads, 200 um at the virtual grounds and 500 um at the outputs
XWV5P VP5 VSS cparasitic C=20f
XWV5N VN5 VSS cparasitic C=20f
XWO5P OUTP VSS cparasitic C=50f
XWO5N OUTN VSS cparasitic C=50f

.ends filter
