pub mod budget;
pub mod circuit;
pub mod dc;
pub mod description;
pub mod loops;
pub mod network;
pub mod report;
pub mod sensitivity;
pub mod sizer;
pub mod thesis;
pub mod worst;

use thiserror::Error;

use crate::tables::TableError;

#[derive(Debug, Error)]
pub enum ModelError {
    #[error(transparent)]
    Table(#[from] TableError),
    #[error(transparent)]
    Network(#[from] network::NetworkError),
    #[error("{0}")]
    Solve(String),
    #[error("{0}")]
    Design(String),
}
