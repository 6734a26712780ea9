//! filter cell (work in progress).
