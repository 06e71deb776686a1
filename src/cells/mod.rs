//! Typed cells: each struct writes its netlist, its GDS and its LEF.

pub mod cap_array;
pub mod guard_ring;
pub mod mos;
pub mod pair;

pub use guard_ring::GuardRing;
pub use mos::{Mos, Polarity};
pub use pair::Pair;
