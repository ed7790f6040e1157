* bitcell as netlisted by xschem
.subckt bitcell BL BLB WL VDDA VSS
*.PININFO BL:B BLB:B WL:I VDDA:B VSS:B
XMPU1 Q QB VDDA VDDA sg13_lv_pmos w=0.15u l=0.5u ng=1 m=1
XMPU2 QB Q VDDA VDDA sg13_lv_pmos w=0.15u l=0.5u ng=1 m=1
XMPD1 Q QB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMPD2 QB Q VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMPG1 BL WL Q VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
RLEAK BLB QB 1e12
.ends
