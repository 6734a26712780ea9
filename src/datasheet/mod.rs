//! Datasheet writer.
