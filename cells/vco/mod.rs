//! vco cell (work in progress).
