* af_row: one row of eight bits with their filaments and senses, the row's L-domain
* driver (af_rowdrv), its program select (af_pgsel of SEL and PGM), its L-to-H shifter and
* H-domain drivers (WL, SELH). Plan sections 3, 4 and 6.
* Parameters: progC = 1 starts bit C programmed (bench use), rfC its filament resistance;
* ileak goes to every filament.
* Estimated wire loads (plain capacitors, not devices of the IP): WL 128 um of Metal2
* across eight 16 um bits (15 fF); GISO 128 um (15 fF); S and F local (2 fF, 1 fF);
* the isolated p-well PWISO and the keepers' well get the kit's isolbox diodes.
.subckt af_row SEL PGM SEN BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 SL0 SL1 SL2 SL3 SL4 SL5 SL6 SL7 D0 D1 D2 D3 D4 D5 D6 D7 VGL PBS VPP VMID VRB VSS
+ prog0=0 prog1=0 prog2=0 prog3=0 prog4=0 prog5=0 prog6=0 prog7=0
+ rf0=300 rf1=300 rf2=300 rf3=300 rf4=300 rf5=300 rf6=300 rf7=300 ileak=0
* row driver (L domain): GISO, PWISO, RDENB, PARK by mode
XRD SEL PGM SEN GISO PWISO RDENB PARK VMID VRB VSS af_rowdrv
* program select of this row, level shifter and H drivers
XPS SEL PGM ON OFF ONB VMID VSS af_pgsel
XSH ON OFF ONH ONHB VPP VMID VRB VSS af_vppshift
XWD ONH WL SELH VGL VPP VMID VSS af_wldrv
* isolated p-well of the row's eight isolation devices (about 130 x 4 um) in its n-well ring on VMID
XISO PWISO VMID VSS isolbox w=130u l=4u
* isolated p-well of the row's eight keepers (at VMID, about 130 x 3 um)
XISK VMID VMID VSS isolbox w=130u l=3u
CWL WL 0 15f
CGISO GISO 0 15f
* bit 0
XB0 F0 SL0 BL0 WL SELH S0 GISO PWISO VMID VPP VSS af_bit
XF0 F0 SL0 af_filament prog={prog0} rfil={rf0} ileak={ileak}
XS0 S0 D0 RDENB PARK ONB PBS VMID VSS af_sense
CS0 S0 0 2f
CF0 F0 0 1f
* bit 1
XB1 F1 SL1 BL1 WL SELH S1 GISO PWISO VMID VPP VSS af_bit
XF1 F1 SL1 af_filament prog={prog1} rfil={rf1} ileak={ileak}
XS1 S1 D1 RDENB PARK ONB PBS VMID VSS af_sense
CS1 S1 0 2f
CF1 F1 0 1f
* bit 2
XB2 F2 SL2 BL2 WL SELH S2 GISO PWISO VMID VPP VSS af_bit
XF2 F2 SL2 af_filament prog={prog2} rfil={rf2} ileak={ileak}
XS2 S2 D2 RDENB PARK ONB PBS VMID VSS af_sense
CS2 S2 0 2f
CF2 F2 0 1f
* bit 3
XB3 F3 SL3 BL3 WL SELH S3 GISO PWISO VMID VPP VSS af_bit
XF3 F3 SL3 af_filament prog={prog3} rfil={rf3} ileak={ileak}
XS3 S3 D3 RDENB PARK ONB PBS VMID VSS af_sense
CS3 S3 0 2f
CF3 F3 0 1f
* bit 4
XB4 F4 SL4 BL4 WL SELH S4 GISO PWISO VMID VPP VSS af_bit
XF4 F4 SL4 af_filament prog={prog4} rfil={rf4} ileak={ileak}
XS4 S4 D4 RDENB PARK ONB PBS VMID VSS af_sense
CS4 S4 0 2f
CF4 F4 0 1f
* bit 5
XB5 F5 SL5 BL5 WL SELH S5 GISO PWISO VMID VPP VSS af_bit
XF5 F5 SL5 af_filament prog={prog5} rfil={rf5} ileak={ileak}
XS5 S5 D5 RDENB PARK ONB PBS VMID VSS af_sense
CS5 S5 0 2f
CF5 F5 0 1f
* bit 6
XB6 F6 SL6 BL6 WL SELH S6 GISO PWISO VMID VPP VSS af_bit
XF6 F6 SL6 af_filament prog={prog6} rfil={rf6} ileak={ileak}
XS6 S6 D6 RDENB PARK ONB PBS VMID VSS af_sense
CS6 S6 0 2f
CF6 F6 0 1f
* bit 7
XB7 F7 SL7 BL7 WL SELH S7 GISO PWISO VMID VPP VSS af_bit
XF7 F7 SL7 af_filament prog={prog7} rfil={rf7} ileak={ileak}
XS7 S7 D7 RDENB PARK ONB PBS VMID VSS af_sense
CS7 S7 0 2f
CF7 F7 0 1f
.ends af_row
