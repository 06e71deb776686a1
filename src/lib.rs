pub mod blocks;
pub mod cells;
pub mod gmid;
pub mod kit;
pub mod sizing;
pub mod views;
