* Replica integrator

.subckt replica VDD VSS VREFP VREFN OUTP OUTN VCM B0 B1 B2 B3 B4 B0N B1N B2N B3N B4N
+ PHR PHRN PHI PHIN ENG IBR

* Keep the replica strings in the 2.1 MHz state, so they carry the filter's closed switch
XTIEH ENR VDD VSS sg13g2_tiehi
XTIEL OFFR VDD VSS sg13g2_tielo

* Reference and virtual-ground strings
XRSP VREFP SIP ENR OFFR OFFR VSS rstring
XRSN VREFN SIN ENR OFFR OFFR VSS rstring
XRGP VCM GSP ENR OFFR OFFR VSS rstring
XRGN VCM GSN ENR OFFR OFFR VSS rstring

* Integrator, on capbank_c2 less half a unit, so the fine search rounds
XA VDD VSS VGP VGN OUTP OUTN VCM IBR opamp
XCP VGP CPN B0 B1 B2 B3 B4 B0N B1N B2N B3N B4N VSS capbank_rep
XCN VGN CPP B0 B1 B2 B3 B4 B0N B1N B2N B3N B4N VSS capbank_rep
XSW VSS PHR PHRN PHI PHIN ENG SIP SIN VGP VGN OUTP OUTN CPP CPN GSP GSN VCM tuneswitch

.ends replica
