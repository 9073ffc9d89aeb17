//! Library errors

use std::fmt;

#[derive(Debug)]
pub enum Error {
    /// A coordinate that is not a multiple of the manufacturing grid.
    OffGrid { what: String, value: i64, grid: i64 },
    /// A size or count outside the range that the kit allows.
    OutOfRange { what: String, value: f64, min: f64, max: f64 },
    /// A device name that the kit does not have.
    UnknownDevice(String),
    /// A kit that the library has no technology module for.
    UnknownKit(String),
    /// A description that cannot be drawn, for example two units with the same name.
    Invalid(String),
    Io(std::io::Error),
    Gds(String),
    Lef(String),
}

pub type Result<T> = std::result::Result<T, Error>;

impl fmt::Display for Error {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self {
            Error::OffGrid { what, value, grid } => {
                write!(f, "{what}: {value} nm is not on the {grid} nm grid")
            }
            Error::OutOfRange { what, value, min, max } => {
                write!(f, "{what}: {value} is outside the allowed range {min} to {max}")
            }
            Error::UnknownDevice(name) => write!(f, "unknown device '{name}'"),
            Error::UnknownKit(name) => write!(f, "unknown kit '{name}'"),
            Error::Invalid(text) => write!(f, "{text}"),
            Error::Io(error) => write!(f, "{error}"),
            Error::Gds(text) => write!(f, "GDS: {text}"),
            Error::Lef(text) => write!(f, "LEF: {text}"),
        }
    }
}

impl std::error::Error for Error {}

impl From<std::io::Error> for Error {
    fn from(error: std::io::Error) -> Self {
        Error::Io(error)
    }
}

/// Fail unless `value` is a multiple of `grid`.
pub fn check_grid(what: &str, value: i64, grid: i64) -> Result<()> {
    if value.rem_euclid(grid) != 0 {
        return Err(Error::OffGrid { what: what.to_string(), value, grid });
    }
    Ok(())
}

/// Fail unless `min <= value <= max`.
pub fn check_range(what: &str, value: f64, min: f64, max: f64) -> Result<()> {
    if !(min..=max).contains(&value) {
        return Err(Error::OutOfRange { what: what.to_string(), value, min, max });
    }
    Ok(())
}
