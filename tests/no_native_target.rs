//! No compiler anywhere is given a native CPU target (gcc 12.2 miscompiles under
//! `-march=native` on some hosts; openvaf's default target CPU is the host's): every tracked
//! file is searched, and openvaf is called through `sim::openvaf`, which asks for `generic`.
#[test]
fn no_native_cpu_target_in_the_tree() {
    let files = std::process::Command::new("git").args(["ls-files"]).output().expect("git ls-files");
    assert!(files.status.success());
    let me = "tests/no_native_target.rs";
    let bad = ["march=native", "mcpu=native", "mtune=native", "target-cpu=native", "target_cpu native", "target_cpu=native", "--target_cpu\", \"native"];
    let mut hits = vec![];
    let mut n = 0;
    for f in String::from_utf8_lossy(&files.stdout).lines() {
        if f == me { continue; }
        let Ok(t) = std::fs::read_to_string(f) else { continue };
        n += 1;
        for b in bad { if t.contains(b) { hits.push(format!("{f}: {b}")); } }
    }
    assert!(n > 50, "only {n} files read");
    assert!(hits.is_empty(), "native CPU targets: {hits:?}");
    // the one place openvaf is started passes --target_cpu generic
    let c = lobench::sim::openvaf(std::path::Path::new("x.va"), std::path::Path::new("."));
    let args: Vec<String> = c.get_args().map(|a| a.to_string_lossy().into_owned()).collect();
    assert_eq!(&args[..2], ["--target_cpu", "generic"]);
    let src = String::from_utf8_lossy(&std::process::Command::new("git").args(["grep", "-n", "Command::new(\"openvaf\")"]).output().unwrap().stdout).into_owned();
    assert_eq!(src.lines().filter(|l| !l.starts_with(me)).count(), 1, "openvaf started outside sim::openvaf:\n{src}");
}
