//! PLL top level (work in progress).
