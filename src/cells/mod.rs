//! Typed cells: each struct writes its netlist, its GDS and its LEF.

pub mod cap_array;
pub mod edge;
pub mod guard_ring;
pub mod mirror;
pub mod mos;
pub mod pair;
pub mod polarity;
pub mod resistor;

pub use guard_ring::GuardRing;
pub use mirror::Mirror;
pub use mos::Mos;
pub use polarity::Polarity;
pub use pair::Pair;
pub use resistor::Resistor;
