//! pfd cell (work in progress).
