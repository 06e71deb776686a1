pub mod blocks;
pub mod cells;
pub mod kit;
pub mod views;
