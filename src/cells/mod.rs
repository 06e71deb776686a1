//! Typed cells: each struct writes its netlist, its GDS and its LEF.

pub mod cap_array;
pub mod guard_ring;
pub mod mos;
pub mod pair;
pub mod polarity;

pub use guard_ring::GuardRing;
pub use mos::Mos;
pub use polarity::Polarity;
pub use pair::Pair;
