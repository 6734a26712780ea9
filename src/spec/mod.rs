//! Specification table.
