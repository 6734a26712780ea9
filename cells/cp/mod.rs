//! cp cell (work in progress).
