* common-mode reference
.subckt vcmgen VREF VCM VSS

* divider, eight 583 kOhm rhigh bars
XRu1 VREF up1 VSS rhigh w=0.5u l=180u   ; 4.7 MOhm in all keeps VREF current at 0.19 uA (operating point at typ)
XRu2 up1 up2 VSS rhigh w=0.5u l=180u
XRu3 up2 up3 VSS rhigh w=0.5u l=180u
XRu4 up3 VCM VSS rhigh w=0.5u l=180u
XRd1 VCM dn1 VSS rhigh w=0.5u l=180u
XRd2 dn1 dn2 VSS rhigh w=0.5u l=180u
XRd3 dn2 dn3 VSS rhigh w=0.5u l=180u
XRd4 dn3 VSS VSS rhigh w=0.5u l=180u

* decoupling
XCd1 VCM VSS cap_cmim w=40u l=40u   ; 2.4 pF each, so VCM has four times the top-plate capacitance of one side
XCd2 VCM VSS cap_cmim w=40u l=40u
XCd3 VCM VSS cap_cmim w=40u l=40u
XCd4 VCM VSS cap_cmim w=40u l=40u

.ends vcmgen
