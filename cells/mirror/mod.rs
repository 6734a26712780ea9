//! mirror cell (work in progress).
