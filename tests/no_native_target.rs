//! No compiler anywhere is given a native CPU target (gcc 12.2 miscompiles under a native
//! `-march` on some hosts; openvaf's default target CPU is the host's): every tracked file is
//! searched, and openvaf is started only through `sim::openvaf`, which asks for `generic`.
//! The patterns are assembled at run time, so this file does not name them itself.
#[test]
fn no_native_cpu_target_in_the_tree() {
    let files = std::process::Command::new("git").args(["ls-files"]).output().expect("git ls-files");
    assert!(files.status.success());
    let native = "native";
    let bad: Vec<String> = ["march", "mcpu", "mtune", "target-cpu", "target_cpu"].iter().map(|f| format!("{f}={native}"))
        .chain([format!("target_cpu {native}"), format!("--target_cpu\", \"{native}")]).collect();
    let mut hits = vec![];
    let mut n = 0;
    for f in String::from_utf8_lossy(&files.stdout).lines() {
        let Ok(t) = std::fs::read_to_string(f) else { continue };
        n += 1;
        for b in &bad { if t.contains(b.as_str()) { hits.push(format!("{f}: {b}")); } }
    }
    assert!(n > 50, "only {n} files read");
    assert!(hits.is_empty(), "native CPU targets: {hits:?}");
    // sim::openvaf passes --target_cpu generic ...
    let c = lobench::sim::openvaf(std::path::Path::new("x.va"), std::path::Path::new("."));
    let args: Vec<String> = c.get_args().map(|a| a.to_string_lossy().into_owned()).collect();
    assert_eq!(&args[..2], ["--target_cpu", "generic"]);
    // ... and is the only place that starts openvaf
    let start = format!("Command::new(\"{}\")", "openvaf");
    let src = String::from_utf8_lossy(&std::process::Command::new("git").args(["grep", "-n", "-F", &start]).output().unwrap().stdout).into_owned();
    assert_eq!(src.lines().count(), 1, "openvaf started outside sim::openvaf:\n{src}");
    assert!(src.starts_with("src/sim/mod.rs:") && src.contains("--target_cpu"), "{src}");
}
