.subckt sorva_core vdd vss pg va vb vref pd

* mirror legs, 1 uA each, sized by the robust sizing flow for 0.33 % leg mismatch
XMPA va pg sa vdd sg13_lv_pmos w=2.15u l=6.85u ng=1
XMPB vb pg sb vdd sg13_lv_pmos w=2.15u l=6.85u ng=1
XMPC vref pg sc vdd sg13_lv_pmos w=2.15u l=6.85u ng=1

* source degeneration, 100 kOhm, 0.1 V at 1 uA, cuts the pmos mismatch by 1 + gm R
* 2 um wide, because at 0.5 um its own mismatch put 7 mV into the untrimmed vref sigma
XRDA vdd sa vss rhigh w=2u l=140.7u
XRDB vdd sb vss rhigh w=2u l=140.7u
XRDC vdd sc vss rhigh w=2u l=140.7u

* q1, eight devices at the centre site, self-heating off as in the start-up detector
XQ1A va va vss vss npn13G2 Nx=1 selft=0
XQ1B va va vss vss npn13G2 Nx=1 selft=0
XQ1C va va vss vss npn13G2 Nx=1 selft=0
XQ1D va va vss vss npn13G2 Nx=1 selft=0
XQ1E va va vss vss npn13G2 Nx=1 selft=0
XQ1F va va vss vss npn13G2 Nx=1 selft=0
XQ1G va va vss vss npn13G2 Nx=1 selft=0
XQ1H va va vss vss npn13G2 Nx=1 selft=0

* q2, 64 devices, eight on each outer site, ratio 8 to q1
XQ2A01 ne ne vss vss npn13G2 Nx=1 selft=0
XQ2A02 ne ne vss vss npn13G2 Nx=1 selft=0
XQ2A03 ne ne vss vss npn13G2 Nx=1 selft=0
XQ2A04 ne ne vss vss npn13G2 Nx=1 selft=0
XQ2A05 ne ne vss vss npn13G2 Nx=1 selft=0
XQ2A06 ne ne vss vss npn13G2 Nx=1 selft=0
XQ2A07 ne ne vss vss npn13G2 Nx=1 selft=0
XQ2A08 ne ne vss vss npn13G2 Nx=1 selft=0
XQ2B01 ne ne vss vss npn13G2 Nx=1 selft=0
XQ2B02 ne ne vss vss npn13G2 Nx=1 selft=0
XQ2B03 ne ne vss vss npn13G2 Nx=1 selft=0
XQ2B04 ne ne vss vss npn13G2 Nx=1 selft=0
XQ2B05 ne ne vss vss npn13G2 Nx=1 selft=0
XQ2B06 ne ne vss vss npn13G2 Nx=1 selft=0
XQ2B07 ne ne vss vss npn13G2 Nx=1 selft=0
XQ2B08 ne ne vss vss npn13G2 Nx=1 selft=0
XQ2C01 ne ne vss vss npn13G2 Nx=1 selft=0
XQ2C02 ne ne vss vss npn13G2 Nx=1 selft=0
XQ2C03 ne ne vss vss npn13G2 Nx=1 selft=0
XQ2C04 ne ne vss vss npn13G2 Nx=1 selft=0
XQ2C05 ne ne vss vss npn13G2 Nx=1 selft=0
XQ2C06 ne ne vss vss npn13G2 Nx=1 selft=0
XQ2C07 ne ne vss vss npn13G2 Nx=1 selft=0
XQ2C08 ne ne vss vss npn13G2 Nx=1 selft=0
XQ2D01 ne ne vss vss npn13G2 Nx=1 selft=0
XQ2D02 ne ne vss vss npn13G2 Nx=1 selft=0
XQ2D03 ne ne vss vss npn13G2 Nx=1 selft=0
XQ2D04 ne ne vss vss npn13G2 Nx=1 selft=0
XQ2D05 ne ne vss vss npn13G2 Nx=1 selft=0
XQ2D06 ne ne vss vss npn13G2 Nx=1 selft=0
XQ2D07 ne ne vss vss npn13G2 Nx=1 selft=0
XQ2D08 ne ne vss vss npn13G2 Nx=1 selft=0
XQ2E01 ne ne vss vss npn13G2 Nx=1 selft=0
XQ2E02 ne ne vss vss npn13G2 Nx=1 selft=0
XQ2E03 ne ne vss vss npn13G2 Nx=1 selft=0
XQ2E04 ne ne vss vss npn13G2 Nx=1 selft=0
XQ2E05 ne ne vss vss npn13G2 Nx=1 selft=0
XQ2E06 ne ne vss vss npn13G2 Nx=1 selft=0
XQ2E07 ne ne vss vss npn13G2 Nx=1 selft=0
XQ2E08 ne ne vss vss npn13G2 Nx=1 selft=0
XQ2F01 ne ne vss vss npn13G2 Nx=1 selft=0
XQ2F02 ne ne vss vss npn13G2 Nx=1 selft=0
XQ2F03 ne ne vss vss npn13G2 Nx=1 selft=0
XQ2F04 ne ne vss vss npn13G2 Nx=1 selft=0
XQ2F05 ne ne vss vss npn13G2 Nx=1 selft=0
XQ2F06 ne ne vss vss npn13G2 Nx=1 selft=0
XQ2F07 ne ne vss vss npn13G2 Nx=1 selft=0
XQ2F08 ne ne vss vss npn13G2 Nx=1 selft=0
XQ2G01 ne ne vss vss npn13G2 Nx=1 selft=0
XQ2G02 ne ne vss vss npn13G2 Nx=1 selft=0
XQ2G03 ne ne vss vss npn13G2 Nx=1 selft=0
XQ2G04 ne ne vss vss npn13G2 Nx=1 selft=0
XQ2G05 ne ne vss vss npn13G2 Nx=1 selft=0
XQ2G06 ne ne vss vss npn13G2 Nx=1 selft=0
XQ2G07 ne ne vss vss npn13G2 Nx=1 selft=0
XQ2G08 ne ne vss vss npn13G2 Nx=1 selft=0
XQ2H01 ne ne vss vss npn13G2 Nx=1 selft=0
XQ2H02 ne ne vss vss npn13G2 Nx=1 selft=0
XQ2H03 ne ne vss vss npn13G2 Nx=1 selft=0
XQ2H04 ne ne vss vss npn13G2 Nx=1 selft=0
XQ2H05 ne ne vss vss npn13G2 Nx=1 selft=0
XQ2H06 ne ne vss vss npn13G2 Nx=1 selft=0
XQ2H07 ne ne vss vss npn13G2 Nx=1 selft=0
XQ2H08 ne ne vss vss npn13G2 Nx=1 selft=0

* r1 sets the ptat current, dvbe 54 mV over 143 kOhm; 1 um wide to halve its mismatch
XR1 vb ne vss rhigh w=1u l=96.5u

* r2 sets the ctat current; r2/r1 = 7.1 flattens vref from 0 to 85 C
XR2A va vss vss rhigh w=0.5u l=312u
XR2B vb vss vss rhigh w=0.5u l=312u

* power-down, pg to vdd
XMPD pg pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMIP pdb pd vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMIN pdb pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* wire load, estimated from the core floorplan
XCWPG pg vss cparasitic c=20f
XCWVA va vss cparasitic c=15f
XCWVB vb vss cparasitic c=15f
XCWNE ne vss cparasitic c=25f
XCWSA sa vss cparasitic c=2f
XCWSB sb vss cparasitic c=2f
XCWSC sc vss cparasitic c=2f
XCWVR vref vss cparasitic c=10f

.ends sorva_core
