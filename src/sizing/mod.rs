//! Sizing: the gain requirement, the textbook hand model and the amplifiers sized from the tables.

pub mod gain;
pub mod hand;
pub mod miller;
