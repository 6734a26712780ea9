//! Process facts: corners, devices, layers and rules of IHP SG13G2.
pub mod corners;
