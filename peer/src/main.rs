// Strap R and L from fasterhenry, for comparison with our own extraction.

use std::collections::HashMap;
use std::fmt::Display;
use std::io::Write;
use std::process::ExitCode;
use std::time::Instant;

use fasterhenry::{
    Discretization, Geometry, GeometryError, MeshError, MeshSystem, Node, NodeId, Port, SegmentDef,
    SolveError,
};
use serde::Serialize;
use serde_json::{Map, Value};

const USAGE: &str = "usage: bremlim-peer GEOMETRY.json [FREQUENCY_HZ ...]";
const MICROMETRE: f64 = 1e-6;

const CASE_KEYS: &[&str] = &[
    "generated",
    "name",
    "length_unit",
    "subdivision",
    "frequencies_hz",
    "nodes",
    "bars",
    "ports",
];
const SUBDIVISION_KEYS: &[&str] = &["across", "through", "ratio"];
const NODE_KEYS: &[&str] = &["name", "x", "y", "z"];
const BAR_KEYS: &[&str] = &[
    "name",
    "from",
    "to",
    "layer",
    "width",
    "thickness",
    "width_dir",
    "conductivity",
];
const PORT_KEYS: &[&str] = &["name", "plus", "minus"];

struct Failure(String);

type Outcome<T> = Result<T, Failure>;

fn fail<T>(message: impl Display) -> Outcome<T> {
    Err(Failure(message.to_string()))
}

// reading JSON

/// One JSON object, with the label that error messages give it.
struct Record<'a> {
    label: String,
    fields: &'a Map<String, Value>,
}

impl<'a> Record<'a> {
    fn new(label: String, value: &'a Value) -> Outcome<Self> {
        match value.as_object() {
            Some(fields) => Ok(Self { label, fields }),
            None => fail(format!("{label}: expected an object")),
        }
    }

    fn check_keys(&self, allowed: &[&str]) -> Outcome<()> {
        match self
            .fields
            .keys()
            .find(|key| !allowed.contains(&key.as_str()))
        {
            Some(key) => fail(format!("{}: unknown field `{key}`", self.label)),
            None => Ok(()),
        }
    }

    fn field(&self, key: &str) -> Outcome<&'a Value> {
        match self.fields.get(key) {
            Some(value) => Ok(value),
            None => fail(format!("{}: missing field `{key}`", self.label)),
        }
    }

    fn string(&self, key: &str) -> Outcome<&'a str> {
        match self.field(key)?.as_str() {
            Some(text) => Ok(text),
            None => fail(format!("{}: `{key}` must be a string", self.label)),
        }
    }

    fn number(&self, key: &str) -> Outcome<f64> {
        match self.field(key)?.as_f64() {
            Some(number) if number.is_finite() => Ok(number),
            _ => fail(format!("{}: `{key}` must be a finite number", self.label)),
        }
    }

    fn positive(&self, key: &str) -> Outcome<f64> {
        let number = self.number(key)?;
        if number > 0.0 {
            Ok(number)
        } else {
            fail(format!(
                "{}: `{key}` must be positive, got {number}",
                self.label
            ))
        }
    }

    fn count(&self, key: &str) -> Outcome<usize> {
        match self
            .field(key)?
            .as_u64()
            .and_then(|n| usize::try_from(n).ok())
        {
            Some(count) if count >= 1 => Ok(count),
            _ => fail(format!(
                "{}: `{key}` must be an integer of at least 1",
                self.label
            )),
        }
    }

    fn array(&self, key: &str) -> Outcome<&'a Vec<Value>> {
        match self.field(key)?.as_array() {
            Some(items) => Ok(items),
            None => fail(format!("{}: `{key}` must be an array", self.label)),
        }
    }

    /// An optional `[x, y, z]`, where null counts as absent.
    fn direction(&self, key: &str) -> Outcome<Option<[f64; 3]>> {
        let items = match self.fields.get(key) {
            None | Some(Value::Null) => return Ok(None),
            Some(Value::Array(items)) => items,
            Some(_) => {
                return fail(format!(
                    "{}: `{key}` must be an array of 3 numbers",
                    self.label
                ))
            }
        };
        let numbers: Vec<f64> = items.iter().filter_map(Value::as_f64).collect();
        match <[f64; 3]>::try_from(numbers) {
            Ok(vector) if items.len() == 3 && vector.iter().all(|v| v.is_finite()) => {
                Ok(Some(vector))
            }
            _ => fail(format!(
                "{}: `{key}` must be an array of 3 numbers",
                self.label
            )),
        }
    }
}

// the case

#[derive(Clone, Copy, Serialize)]
struct Subdivision {
    across: usize,
    through: usize,
    ratio: f64,
}

impl Subdivision {
    fn discretization(&self) -> Discretization {
        if self.ratio == 1.0 {
            Discretization::uniform(self.across, self.through)
        } else {
            Discretization::graded(self.across, self.through, self.ratio)
        }
    }
}

struct Case {
    name: String,
    subdivision: Subdivision,
    frequencies: Vec<f64>,
    geometry: Geometry,
    ports: Vec<Port>,
    bar_names: Vec<String>,
    port_names: Vec<String>,
}

fn read_case(path: &str) -> Outcome<Case> {
    let text = std::fs::read_to_string(path)
        .or_else(|error| fail(format!("cannot read {path}: {error}")))?;
    let document: Value = serde_json::from_str(&text)
        .or_else(|error| fail(format!("{path} is not valid JSON: {error}")))?;

    let top = Record::new(path.to_owned(), &document)?;
    top.check_keys(CASE_KEYS)?;
    let name = top.string("name")?.to_owned();
    let unit = top.string("length_unit")?;
    if unit != "um" {
        return fail(format!("length_unit must be \"um\", got \"{unit}\""));
    }

    // subdivision
    let grid = Record::new("subdivision".to_owned(), top.field("subdivision")?)?;
    grid.check_keys(SUBDIVISION_KEYS)?;
    let subdivision = Subdivision {
        across: grid.count("across")?,
        through: grid.count("through")?,
        ratio: grid.number("ratio")?,
    };
    if subdivision.ratio < 1.0 {
        return fail(format!(
            "subdivision: `ratio` must be at least 1, got {}",
            subdivision.ratio
        ));
    }

    // frequencies
    let mut frequencies = Vec::new();
    for (index, value) in top.array("frequencies_hz")?.iter().enumerate() {
        let label = format!("frequencies_hz[{index}]");
        match value.as_f64() {
            Some(frequency) => frequencies.push(check_frequency(&label, frequency)?),
            None => return fail(format!("{label} must be a number")),
        }
    }
    if frequencies.is_empty() {
        return fail("frequencies_hz must not be empty");
    }

    // nodes
    let mut geometry = Geometry::new();
    let mut nodes: HashMap<&str, (NodeId, [f64; 3])> = HashMap::new();
    for (index, value) in top.array("nodes")?.iter().enumerate() {
        let mut record = Record::new(format!("nodes[{index}]"), value)?;
        let node_name = record.string("name")?;
        record.label = format!("node {node_name}");
        record.check_keys(NODE_KEYS)?;
        let position = [
            record.number("x")? * MICROMETRE,
            record.number("y")? * MICROMETRE,
            record.number("z")? * MICROMETRE,
        ];
        let id = geometry
            .add_node(Node::from(position))
            .or_else(|error| fail(format!("{}: {error}", record.label)))?;
        if nodes.insert(node_name, (id, position)).is_some() {
            return fail(format!("{}: name is used twice", record.label));
        }
    }
    let lookup = |record: &Record, key: &str| -> Outcome<(NodeId, [f64; 3])> {
        let node_name = record.string(key)?;
        match nodes.get(node_name) {
            Some(&node) => Ok(node),
            None => fail(format!(
                "{}: `{key}` names unknown node \"{node_name}\"",
                record.label
            )),
        }
    };

    // bars
    let mut bar_names = Vec::new();
    for (index, value) in top.array("bars")?.iter().enumerate() {
        let mut record = Record::new(format!("bars[{index}]"), value)?;
        let bar_name = record.string("name")?;
        record.label = format!("bar {bar_name}");
        record.check_keys(BAR_KEYS)?;
        record.string("layer")?;
        let (from, from_position) = lookup(&record, "from")?;
        let (to, to_position) = lookup(&record, "to")?;
        if from_position == to_position {
            return fail(format!(
                "{}: zero length, `from` and `to` are at the same point",
                record.label
            ));
        }
        let mut segment = SegmentDef::new(
            from,
            to,
            record.positive("width")? * MICROMETRE,
            record.positive("thickness")? * MICROMETRE,
            record.positive("conductivity")?,
        );
        if let Some(direction) = record.direction("width_dir")? {
            segment = segment.with_width_dir(direction);
        }
        geometry.add_segment(segment).or_else(|error| match error {
            GeometryError::InvalidSegment { reason, .. } => {
                fail(format!("{}: {reason}", record.label))
            }
            other => fail(format!("{}: {other}", record.label)),
        })?;
        bar_names.push(bar_name.to_owned());
    }

    // ports
    let mut ports = Vec::new();
    let mut port_names: Vec<String> = Vec::new();
    for (index, value) in top.array("ports")?.iter().enumerate() {
        let mut record = Record::new(format!("ports[{index}]"), value)?;
        let port_name = record.string("name")?;
        record.label = format!("port {port_name}");
        record.check_keys(PORT_KEYS)?;
        let (plus, _) = lookup(&record, "plus")?;
        let (minus, _) = lookup(&record, "minus")?;
        if plus == minus {
            return fail(format!(
                "{}: `plus` and `minus` are the same node",
                record.label
            ));
        }
        if port_names.iter().any(|known| known == port_name) {
            return fail(format!("{}: name is used twice", record.label));
        }
        ports.push(Port::new(plus, minus).named(port_name));
        port_names.push(port_name.to_owned());
    }
    if ports.is_empty() {
        return fail("ports must not be empty");
    }

    Ok(Case {
        name,
        subdivision,
        frequencies,
        geometry,
        ports,
        bar_names,
        port_names,
    })
}

/// Zero is refused as well as negatives, because the inductance is undefined there.
fn check_frequency(label: &str, frequency: f64) -> Outcome<f64> {
    if frequency.is_finite() && frequency > 0.0 {
        Ok(frequency)
    } else {
        fail(format!(
            "{label} must be a positive finite frequency, got {frequency}"
        ))
    }
}

fn describe(error: &SolveError, case: &Case) -> String {
    let bar = |index: usize| case.bar_names.get(index).map_or("?", String::as_str);
    let port = |index: usize| case.port_names.get(index).map_or("?", String::as_str);
    match error {
        SolveError::Discretize { segment, source } => format!("bar {}: {source}", bar(*segment)),
        SolveError::Mesh(MeshError::PortNotConnected { port: index, .. }) => {
            format!(
                "port {}: `plus` and `minus` are not joined by any chain of bars",
                port(*index)
            )
        }
        other => format!("fasterhenry: {other}"),
    }
}

// output

#[derive(Serialize)]
struct Report<'a> {
    case: &'a str,
    solver: String,
    ports: &'a [String],
    frequencies_hz: &'a [f64],
    filaments: usize,
    subdivision: Subdivision,
    resistance_ohm: Vec<Vec<Vec<f64>>>,
    inductance_h: Vec<Vec<Vec<f64>>>,
    solve_seconds: f64,
}

fn run() -> Outcome<()> {
    let arguments: Vec<String> = std::env::args().skip(1).collect();
    let Some((path, overrides)) = arguments.split_first() else {
        return fail(USAGE);
    };
    let mut case = read_case(path)?;
    if !overrides.is_empty() {
        case.frequencies = overrides
            .iter()
            .map(|text| match text.parse::<f64>() {
                Ok(frequency) => check_frequency(&format!("frequency argument {text}"), frequency),
                Err(_) => fail(format!("frequency argument {text:?} is not a number")),
            })
            .collect::<Outcome<_>>()?;
    }

    // solve
    let start = Instant::now();
    let system = MeshSystem::assemble(
        &case.geometry,
        &case.ports,
        &case.subdivision.discretization(),
    )
    .or_else(|error| fail(describe(&error, &case)))?;
    let sweep = system
        .sweep(&case.frequencies)
        .or_else(|error| fail(describe(&error, &case)))?;
    let solve_seconds = start.elapsed().as_secs_f64();

    let mut resistance_ohm = Vec::new();
    let mut inductance_h = Vec::new();
    for (index, frequency) in case.frequencies.iter().enumerate() {
        let resistance = sweep.resistance(index);
        let Some(inductance) = sweep.inductance(index) else {
            return fail(format!("fasterhenry gave no inductance at {frequency} Hz"));
        };
        resistance_ohm.push(
            resistance
                .row_iter()
                .map(|row| row.iter().copied().collect())
                .collect(),
        );
        inductance_h.push(
            inductance
                .row_iter()
                .map(|row| row.iter().copied().collect())
                .collect(),
        );
    }

    let report = Report {
        case: &case.name,
        solver: format!("fasterhenry {}", fasterhenry::VERSION),
        ports: &case.port_names,
        frequencies_hz: &case.frequencies,
        filaments: system.counts().filaments,
        subdivision: case.subdivision,
        resistance_ohm,
        inductance_h,
        solve_seconds,
    };
    let text = serde_json::to_string(&report)
        .or_else(|error| fail(format!("cannot write JSON: {error}")))?;
    writeln!(std::io::stdout().lock(), "{text}")
        .or_else(|error| fail(format!("cannot write stdout: {error}")))
}

fn main() -> ExitCode {
    // A panic inside the crate still ends with one line and status 2, not a backtrace.
    std::panic::set_hook(Box::new(|info| {
        eprintln!(
            "bremlim-peer: internal error: {}",
            info.to_string().replace('\n', " ")
        );
        std::process::exit(2);
    }));

    match run() {
        Ok(()) => ExitCode::SUCCESS,
        Err(Failure(message)) => {
            eprintln!("bremlim-peer: {}", message.replace('\n', " "));
            ExitCode::from(2)
        }
    }
}
