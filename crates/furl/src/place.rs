//! (placeholder, filled by the stick/placer work)
