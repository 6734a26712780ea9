//! VCO cell: cross-coupled npn13G2 LC oscillator with a switched cap_cmim bank, a varactor
//! for the loop, an output buffer, and our own lumped model of the drawn spiral.
pub mod inductor;
