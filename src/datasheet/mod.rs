//! Datasheet writer (docs/datasheet.md), CACE-style: every row of the table with
//! its limit, the brief's figure, min/typ/max over corners, margin and pass/fail.
use anyhow::Result;

pub fn write() -> Result<()> { anyhow::bail!("datasheet: not written yet") }
