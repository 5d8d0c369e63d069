.MODEL dparea D (tnom=27 is=1E-019 n=1.0.03 ik=1E-007 rs=1E+005 cj=1E-015 m=0.3 vj=0.7 fc=0.5 tt=1E-012)
.MODEL dpperim D (tnom=27 is=1E-020 n=1.0 rs=1E+006 ik=1E-008 cj=1E-017 m=0.15 vj=0.5 tt=1E-012)
.MODEL dpcorner D (tnom=27 is=1E-020 n=1 rs=1E+005 ik=1E-008 cj=0 m=0.5 vj=0.7)

.subckt dpantenna 1 2
.params l=780n w=780n DEV_A=(l*w)/1p DEV_P=(l+w)/0.5u DEV_C=4
D1 1 2 dparea area=DEV_A
D2 1 2 dpperim area=DEV_P
D3 1 2 dpcorner area=DEV_C
.ends dpantenna
