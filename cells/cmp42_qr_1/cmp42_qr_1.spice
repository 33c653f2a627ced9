* cmp42_qr_1: mixed-swing 4:2 compressor, XOR-and-mux form
*
* Written by hand from the circuit, never extracted from the layout.
* X1 to X4 and CIN arrive with the inner swing, Vs2 to Vd2. Every gate of the
* logic stage is static CMOS between Vd1 and Vs1, so each one restores, and
* the three output buffers run between Vd2 and Vs2.
*
*   a     = X1 ^ X2                first XOR level
*   b     = X3 ^ X4                first XOR level
*   c     = a ^ b                  second level
*   SUM   = c ^ CIN                third level
*   COUT  = a ? X3 : X1            first mux
*   CARRY = c ? CIN : X4           second mux
*
* Each XOR is an AOI22 on both polarities of its inputs. Its series pairs put
* the later input next to the output, as in fa_qr_1.
*
* node                  swing      role
* X1 X2 X3 X4 CIN       Vs2..Vd2   inputs
* x1b x2b x3b x4b cinb  Vs1..Vd1   inverted inputs
* ab bb                 Vs1..Vd1   X1 xnor X2, X3 xnor X4
* a b                   Vs1..Vd1   X1 ^ X2, X3 ^ X4
* c cb                  Vs1..Vd1   X1 ^ X2 ^ X3 ^ X4 and its inverse
* coutb                 Vs1..Vd1   inverted COUT, first mux
* sumb                  Vs1..Vd1   inverted SUM, third XOR
* carryb                Vs1..Vd1   inverted CARRY, second mux
* n1 .. n12             Vs1..Vd1   AOI22 pull-down series nodes
* p1 .. p6              Vs1..Vd1   AOI22 pull-up midpoints
* COUT SUM CARRY        Vs2..Vd2   buffered outputs

.subckt cmp42_qr_1 X1 X2 X3 X4 CIN COUT SUM CARRY Vd1 Vs1 Vd2 Vs2

* input inverters, reduced-swing gates
XMN1 x1b X1 Vs1 Vs1 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN2 Vs1 X2 x2b Vs1 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN3 x3b X3 Vs1 Vs1 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN4 Vs1 X4 x4b Vs1 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN5 Vs1 CIN cinb Vs1 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 x1b X1 Vd1 Vd1 sky130_fd_pr__pfet_01v8_hvt w=0.75 l=0.15
XMP2 Vd1 X2 x2b Vd1 sky130_fd_pr__pfet_01v8_hvt w=0.75 l=0.15
XMP3 x3b X3 Vd1 Vd1 sky130_fd_pr__pfet_01v8_hvt w=0.75 l=0.15
XMP4 Vd1 X4 x4b Vd1 sky130_fd_pr__pfet_01v8_hvt w=0.75 l=0.15
XMP5 Vd1 CIN cinb Vd1 sky130_fd_pr__pfet_01v8_hvt w=0.75 l=0.15

* ab = !(X1.x2b + x1b.X2)
XMN6 Vs1 X1 n1 Vs1 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN7 n1 x2b ab Vs1 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN8 ab x1b n2 Vs1 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN9 n2 X2 Vs1 Vs1 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP6 p1 X1 Vd1 Vd1 sky130_fd_pr__pfet_01v8_hvt w=0.75 l=0.15
XMP7 Vd1 x2b p1 Vd1 sky130_fd_pr__pfet_01v8_hvt w=0.75 l=0.15
XMP8 p1 x1b ab Vd1 sky130_fd_pr__pfet_01v8_hvt w=0.75 l=0.15
XMP9 ab X2 p1 Vd1 sky130_fd_pr__pfet_01v8_hvt w=0.75 l=0.15

* bb = !(X3.x4b + x3b.X4)
XMN10 Vs1 X3 n3 Vs1 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN11 n3 x4b bb Vs1 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN12 bb x3b n4 Vs1 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN13 n4 X4 Vs1 Vs1 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP10 p2 X3 Vd1 Vd1 sky130_fd_pr__pfet_01v8_hvt w=0.75 l=0.15
XMP11 Vd1 x4b p2 Vd1 sky130_fd_pr__pfet_01v8_hvt w=0.75 l=0.15
XMP12 p2 x3b bb Vd1 sky130_fd_pr__pfet_01v8_hvt w=0.75 l=0.15
XMP13 bb X4 p2 Vd1 sky130_fd_pr__pfet_01v8_hvt w=0.75 l=0.15

* a and b, full-swing inverters
XMN14 a ab Vs1 Vs1 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN15 Vs1 bb b Vs1 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP14 a ab Vd1 Vd1 sky130_fd_pr__pfet_01v8_hvt w=0.75 l=0.15
XMP15 Vd1 bb b Vd1 sky130_fd_pr__pfet_01v8_hvt w=0.75 l=0.15

* coutb = !(a.X3 + ab.X1)
XMN16 Vs1 X3 n5 Vs1 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN17 n5 a coutb Vs1 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN18 coutb ab n6 Vs1 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN19 n6 X1 Vs1 Vs1 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP16 p3 X3 Vd1 Vd1 sky130_fd_pr__pfet_01v8_hvt w=0.75 l=0.15
XMP17 Vd1 a p3 Vd1 sky130_fd_pr__pfet_01v8_hvt w=0.75 l=0.15
XMP18 p3 ab coutb Vd1 sky130_fd_pr__pfet_01v8_hvt w=0.75 l=0.15
XMP19 coutb X1 p3 Vd1 sky130_fd_pr__pfet_01v8_hvt w=0.75 l=0.15

* c = !(a.b + ab.bb)
XMN20 Vs1 b n7 Vs1 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN21 n7 a c Vs1 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN22 c ab n8 Vs1 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN23 n8 bb Vs1 Vs1 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP20 p4 b Vd1 Vd1 sky130_fd_pr__pfet_01v8_hvt w=0.75 l=0.15
XMP21 Vd1 a p4 Vd1 sky130_fd_pr__pfet_01v8_hvt w=0.75 l=0.15
XMP22 p4 ab c Vd1 sky130_fd_pr__pfet_01v8_hvt w=0.75 l=0.15
XMP23 c bb p4 Vd1 sky130_fd_pr__pfet_01v8_hvt w=0.75 l=0.15

* cb, full-swing inverter
XMN24 cb c Vs1 Vs1 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP24 cb c Vd1 Vd1 sky130_fd_pr__pfet_01v8_hvt w=0.75 l=0.15

* sumb = !(c.cinb + cb.CIN)
XMN25 Vs1 cinb n9 Vs1 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN26 n9 c sumb Vs1 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN27 sumb cb n10 Vs1 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN28 n10 CIN Vs1 Vs1 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP25 p5 cinb Vd1 Vd1 sky130_fd_pr__pfet_01v8_hvt w=0.75 l=0.15
XMP26 Vd1 c p5 Vd1 sky130_fd_pr__pfet_01v8_hvt w=0.75 l=0.15
XMP27 p5 cb sumb Vd1 sky130_fd_pr__pfet_01v8_hvt w=0.75 l=0.15
XMP28 sumb CIN p5 Vd1 sky130_fd_pr__pfet_01v8_hvt w=0.75 l=0.15

* carryb = !(c.CIN + cb.X4)
XMN29 Vs1 CIN n11 Vs1 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN30 n11 c carryb Vs1 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN31 carryb cb n12 Vs1 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN32 n12 X4 Vs1 Vs1 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP29 p6 CIN Vd1 Vd1 sky130_fd_pr__pfet_01v8_hvt w=0.75 l=0.15
XMP30 Vd1 c p6 Vd1 sky130_fd_pr__pfet_01v8_hvt w=0.75 l=0.15
XMP31 p6 cb carryb Vd1 sky130_fd_pr__pfet_01v8_hvt w=0.75 l=0.15
XMP32 carryb X4 p6 Vd1 sky130_fd_pr__pfet_01v8_hvt w=0.75 l=0.15

* output buffers between the inner rails; the PMOS sit in the Vd2 well
* Each buffer device is two fingers, 1.0 um of NMOS and 1.3 um of PMOS in all,
* the widths of fa_qr_1's tt window search (doc/inner_rails.rst).
XMN33 Vs2 coutb COUT Vs1 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XMN34 COUT coutb Vs2 Vs1 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XMN35 Vs2 sumb SUM Vs1 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XMN36 SUM sumb Vs2 Vs1 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XMN37 Vs2 carryb CARRY Vs1 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XMN38 CARRY carryb Vs2 Vs1 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XMP33 Vd2 coutb COUT Vd2 sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XMP34 COUT coutb Vd2 Vd2 sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XMP35 Vd2 sumb SUM Vd2 sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XMP36 SUM sumb Vd2 Vd2 sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XMP37 Vd2 carryb CARRY Vd2 sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XMP38 CARRY carryb Vd2 Vd2 sky130_fd_pr__pfet_01v8 w=0.65 l=0.15

.ends
