.subckt af_row SEL PGM SEN BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 SL0 SL1 SL2 SL3 SL4 SL5 SL6 SL7 D0 D1 D2 D3 D4 D5 D6 D7 VGL PBS RL VPP VMID VRB VSS
+ prog0=0 prog1=0 prog2=0 prog3=0 prog4=0 prog5=0 prog6=0 prog7=0
+ rf0=300 rf1=300 rf2=300 rf3=300 rf4=300 rf5=300 rf6=300 rf7=300
+ tb0=200n tb1=200n tb2=200n tb3=200n tb4=200n tb5=200n tb6=200n tb7=200n ileak=0

* DRIVERS
XRD SEL PGM SEN GISO PWISO RDENB PARK VMID VRB VSS af_rowdrv
XPS SEL PGM ON OFF ONB VMID VSS af_pgsel
XSH ON OFF ONH ONHB RL VPP VMID VRB VSS af_vppshift
XWD ONH WL SELH VGL VPP VMID VSS af_wldrv

* WELLS
* isolation devices' p-well, 130 x 4 um in its n-well ring on VMID
XISO PWISO VMID VSS isolbox w=130u l=4u
* keepers' p-well, 130 x 3 um
XISK VMID VMID VSS isolbox w=130u l=3u

* WIRE LOADS
* WL and GISO run 128 um of Metal2 across the eight bits
CWL WL 0 15f
CGISO GISO 0 15f

* BIT 0
XB0 F0 SL0 BL0 WL SELH S0 GISO PWISO VMID VPP VSS af_bit
XF0 F0 SL0 af_filament prog={prog0} rfil={rf0} tbd0={tb0} ileak={ileak}
XS0 S0 D0 RDENB PARK ONB PBS VMID VSS af_sense
CS0 S0 0 2f
CF0 F0 0 1f

* BIT 1
XB1 F1 SL1 BL1 WL SELH S1 GISO PWISO VMID VPP VSS af_bit
XF1 F1 SL1 af_filament prog={prog1} rfil={rf1} tbd0={tb1} ileak={ileak}
XS1 S1 D1 RDENB PARK ONB PBS VMID VSS af_sense
CS1 S1 0 2f
CF1 F1 0 1f

* BIT 2
XB2 F2 SL2 BL2 WL SELH S2 GISO PWISO VMID VPP VSS af_bit
XF2 F2 SL2 af_filament prog={prog2} rfil={rf2} tbd0={tb2} ileak={ileak}
XS2 S2 D2 RDENB PARK ONB PBS VMID VSS af_sense
CS2 S2 0 2f
CF2 F2 0 1f

* BIT 3
XB3 F3 SL3 BL3 WL SELH S3 GISO PWISO VMID VPP VSS af_bit
XF3 F3 SL3 af_filament prog={prog3} rfil={rf3} tbd0={tb3} ileak={ileak}
XS3 S3 D3 RDENB PARK ONB PBS VMID VSS af_sense
CS3 S3 0 2f
CF3 F3 0 1f

* BIT 4
XB4 F4 SL4 BL4 WL SELH S4 GISO PWISO VMID VPP VSS af_bit
XF4 F4 SL4 af_filament prog={prog4} rfil={rf4} tbd0={tb4} ileak={ileak}
XS4 S4 D4 RDENB PARK ONB PBS VMID VSS af_sense
CS4 S4 0 2f
CF4 F4 0 1f

* BIT 5
XB5 F5 SL5 BL5 WL SELH S5 GISO PWISO VMID VPP VSS af_bit
XF5 F5 SL5 af_filament prog={prog5} rfil={rf5} tbd0={tb5} ileak={ileak}
XS5 S5 D5 RDENB PARK ONB PBS VMID VSS af_sense
CS5 S5 0 2f
CF5 F5 0 1f

* BIT 6
XB6 F6 SL6 BL6 WL SELH S6 GISO PWISO VMID VPP VSS af_bit
XF6 F6 SL6 af_filament prog={prog6} rfil={rf6} tbd0={tb6} ileak={ileak}
XS6 S6 D6 RDENB PARK ONB PBS VMID VSS af_sense
CS6 S6 0 2f
CF6 F6 0 1f

* BIT 7
XB7 F7 SL7 BL7 WL SELH S7 GISO PWISO VMID VPP VSS af_bit
XF7 F7 SL7 af_filament prog={prog7} rfil={rf7} tbd0={tb7} ileak={ileak}
XS7 S7 D7 RDENB PARK ONB PBS VMID VSS af_sense
CS7 S7 0 2f
CF7 F7 0 1f
.ends af_row
