//! divider cell (work in progress).
