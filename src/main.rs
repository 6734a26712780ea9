use anyhow::Result;
fn main() -> Result<()> {
    let args: Vec<String> = std::env::args().skip(1).collect();
    match args.first().map(|s| s.as_str()) {
        Some("spec") => { lobench::spec::table()?.print(); Ok(()) }
        _ => { eprintln!("usage: lobench spec|plan|..."); std::process::exit(2) }
    }
}
