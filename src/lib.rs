//! lobench: a verification kit for our SG13G2 charge-pump PLL.
pub mod pdk;
pub mod sim;
pub mod spec;
pub mod plan;
pub mod layout;
pub mod verify;
pub mod cells;
pub mod datasheet;
pub mod faults;
pub mod study;
