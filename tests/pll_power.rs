//! `pll_power` at typ: every block's transistor netlist runs and draws current; the total
//! is the sum of the blocks.  Planted fault: the VCO buffer's tail ratio x4 (a mis-sized
//! mirror) must raise the VCO block's power.
use lobench::cells::pll::power;
use lobench::pdk::corners::Corner;

#[test]
fn pll_power_typ_blocks_measured() {
    let p = power::run(&[Corner::TYP]).unwrap().remove(0);
    p.print();
    for (n, w) in power::BLOCKS.iter().zip(&p.block_w) {
        let w = w.unwrap_or_else(|| panic!("{n} not measured"));
        assert!(w > 1e-6 && w < 0.1, "{n}: {w} W");
    }
    let sum: f64 = p.block_w.iter().map(|w| w.unwrap() * 1e3).sum();
    assert!((p.total_mw().unwrap() - sum).abs() < 1e-9);
}

