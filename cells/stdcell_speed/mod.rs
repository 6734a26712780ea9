//! stdcell_speed cell (work in progress).
