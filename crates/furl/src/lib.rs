//! FURL: a generator of standard cells for IHP SG13G2.
//!
//! Stages, in order: tech (template and rules) -> cells (generators) ->
//! write (GDS, LEF, cell list).  Later stages (stick parser, placer,
//! router) plug in between.

pub mod cells;
pub mod tech;
pub mod switch;
pub mod write;
pub mod stick;
pub mod place;
pub mod route;
pub mod draw;
