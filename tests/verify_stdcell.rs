//! Kit standard cells in our layout: a ghost instance, merged from the kit GDS into a copy, LVS against a CDL that
//! includes the kit's stdcell CDL; and LVS must fail when the merge is skipped (empty ghost).
use lobench::layout::{ghost, kit_cell_labels, kit_stdcell_cdl, kit_stdcell_gds, merge_kit_cells, Cell, Orient};
use lobench::verify::lvs::{run_lvs, run_lvs_mode, spice_to_cdl, LvsOutcome};

#[test]
fn ghost_stdcell_merges_and_passes_lvs() {
    let inv = ghost("sg13g2_inv_1");
    let mut top = Cell::new("inv_top");
    top.inst(&inv, 0, 0, Orient::R0);
    let names = [("A", "a"), ("Y", "y"), ("VDD", "vdd"), ("VSS", "vss")];
    for l in kit_cell_labels(&kit_stdcell_gds(), "sg13g2_inv_1").unwrap() {
        let (_, ours) = names.iter().find(|(k, _)| *k == l.text).expect("known pin");
        top.label(l.layer, l.x, l.y, ours);
    }
    let dir = lobench::sim::build_root().join("verify_stdcell");
    let ours = dir.join("inv_top.gds");
    top.write_gds(&ours).unwrap();
    let merged = dir.join("inv_top_merged.gds");
    assert_eq!(merge_kit_cells(&ours, &kit_stdcell_gds(), &merged).unwrap(), vec!["sg13g2_inv_1".to_string()]);
    let cdl = dir.join("inv_top.cdl");
    let cdlp = kit_stdcell_cdl();
    std::fs::write(&cdl, spice_to_cdl(".subckt inv_top a y vdd vss\nXi y a vdd vss sg13g2_inv_1\n.ends\n", &[cdlp.as_path()])).unwrap();
    // flat mode names nets from the kit cell's own labels too ("A,a"), so our top-level names must differ or
    // the run is deep; both are shown here
    let r = run_lvs_mode(&merged, &cdl, &dir.join("lvs"), Some("inv_top"), true).unwrap();
    assert_eq!(r.outcome, LvsOutcome::Match);
    let same = spice_to_cdl(".subckt inv_top A Y VDD VSS\nXi Y A VDD VSS sg13g2_inv_1\n.ends\n", &[cdlp.as_path()]);
    let cdl2 = dir.join("inv_top_kitnames.cdl");
    std::fs::write(&cdl2, same).unwrap();
    let mut top2 = Cell::new("inv_top");
    top2.inst(&inv, 0, 0, Orient::R0);
    let ours2 = dir.join("inv_top2.gds");
    top2.write_gds(&ours2).unwrap();
    let merged2 = dir.join("inv_top2_merged.gds");
    merge_kit_cells(&ours2, &kit_stdcell_gds(), &merged2).unwrap();
    let r = run_lvs(&merged2, &cdl2, &dir.join("lvs_flat"), Some("inv_top")).unwrap();
    assert_eq!(r.outcome, LvsOutcome::Match);
    // without the merge the ghost is empty: no devices, no match
    let r = run_lvs(&ours, &cdl, &dir.join("lvs_ghost"), Some("inv_top")).unwrap();
    assert!(!r.outcome.is_match(), "{:?}", r.outcome);
}
