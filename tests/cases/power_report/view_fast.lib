library ("view_fast") {
    technology("cmos");
    voltage_map("VSS", 0.0000000000);
    voltage_map("KAPWR", 2.0000000000);
    voltage_map("VGND", 0.0000000000);
    voltage_map("VPB", 2.0000000000);
    voltage_map("VPWR", 2.0000000000);
    voltage_map("VPWRIN", 2.0000000000);
    nom_voltage : 2.0000000000;
}
