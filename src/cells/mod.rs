//! One folder per cell under `cells/`, each holding its generator, benches and notes.
#[path = "../../cells/mirror/mod.rs"] pub mod mirror;
#[path = "../../cells/mirror_mc/mod.rs"] pub mod mirror_mc;
#[path = "../../cells/stdcell_speed/mod.rs"] pub mod stdcell_speed;
#[path = "../../cells/cp/mod.rs"] pub mod cp;
#[path = "../../cells/pfd/mod.rs"] pub mod pfd;
#[path = "../../cells/filter/mod.rs"] pub mod filter;
#[path = "../../cells/vco/mod.rs"] pub mod vco;
#[path = "../../cells/divider/mod.rs"] pub mod divider;
#[path = "../../cells/pll/mod.rs"] pub mod pll;
