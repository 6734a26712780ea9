//! Verification: DRC, LVS, Magic extraction, layout rule scripts.
