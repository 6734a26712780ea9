//! Frequency plan.
