* lab2_ring -- a made-up ILFD for the known-answer checks of the Lab 2 bench
* (tests/cases/figures/lab2.tcl): ideal sources only (a test fixture, not a block), the pins of
* subckt ilfd.  Its figures are known by construction:
*   the output phase, in output cycles, is PHI(time) (@PHI@: fin/8 * time for a ring locked at
*   a fixed input; for a sweep, piecewise: running free at FFREE above and below a band, and
*   following the input's own phase / 8 inside it);
*   phase k (k = 1..4) is o(k)p - o(k)n = 0.5 (sin(2 pi (PHI - (k-1)/8 - E_k)) + C_k): its zero
*   crossings sit at PHI = (k-1)/8 + E_k - asin(C_k)/(2 pi) (rising) and
*   (k-1)/8 + 1/2 + E_k + asin(C_k)/(2 pi) (falling), so that rise and fall carry unequal,
*   chosen spacing errors;
*   the supply current drawn from VDD is IDD + IRIP sin(4 pi PHI) (the ripple averages out over
*   whole output cycles).
* Placeholders: @PHI@ @E1@..@E4@ @C1@..@C4@ @IDD@ @IRIP@ (A)
.subckt ilfd VDD VSS RFP RFN o1p o1n o2p o2n o3p o3n o4p o4n VBN VBP
BO1P o1p VSS V = 0.9 + 0.25*(sin(6.283185307179586*((@PHI@) - 0.0/8 - (@E1@))) + (@C1@))
BO1N o1n VSS V = 0.9 - 0.25*(sin(6.283185307179586*((@PHI@) - 0.0/8 - (@E1@))) + (@C1@))
BO2P o2p VSS V = 0.9 + 0.25*(sin(6.283185307179586*((@PHI@) - 1.0/8 - (@E2@))) + (@C2@))
BO2N o2n VSS V = 0.9 - 0.25*(sin(6.283185307179586*((@PHI@) - 1.0/8 - (@E2@))) + (@C2@))
BO3P o3p VSS V = 0.9 + 0.25*(sin(6.283185307179586*((@PHI@) - 2.0/8 - (@E3@))) + (@C3@))
BO3N o3n VSS V = 0.9 - 0.25*(sin(6.283185307179586*((@PHI@) - 2.0/8 - (@E3@))) + (@C3@))
BO4P o4p VSS V = 0.9 + 0.25*(sin(6.283185307179586*((@PHI@) - 3.0/8 - (@E4@))) + (@C4@))
BO4N o4n VSS V = 0.9 - 0.25*(sin(6.283185307179586*((@PHI@) - 3.0/8 - (@E4@))) + (@C4@))
BIDD VDD VSS I = (@IDD@) + (@IRIP@)*sin(12.566370614359172*(@PHI@))
* the RF pins and the bias pins as a real array would load them: lightly
RRFP RFP VSS 10k
RRFN RFN VSS 10k
VBN VBN VSS 0.61
VBP VBP VSS 0.55
.ends ilfd
