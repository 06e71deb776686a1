//! Routing shared by every cell: tracks on each metal and the cuts and via stacks between metals, all
//! sized from the kit's rules and snapped by the kit's grid.

pub mod tracks;
pub mod vias;

pub use tracks::{Axis, Tracks};
pub use vias::{landing, via_stack, CutArray};
